// Channel model testbench

module testbench ();
  import noonshaper_text::*;

  noonshaper channel ();

  // stimulus file and its next command
  string stimulus_path;
  int stimulus;
  int line_number;
  bit have_command;
  string command;
  string argument;
  real command_time;
  real previous_time;
  longint command_step;

  // samples and probes that print after the current step
  string printed_names[$];
  bit printed_probes[$];

  // trace
  int trace;
  int trace_every;
  int trace_count;

  longint step;
  bit stopping;

  task automatic fail(input string message);
    $fatal(1, "ERROR: %s line %0d: %s", stimulus_path, line_number, message);
  endtask

  function automatic int level(string text);
    if (text == "0")
      return 0;
    if (text == "1")
      return 1;
    return -1;
  endfunction

  // read and check the next command, skipping comments and blank lines
  task automatic read_command();
    string line;
    string time_word;
    have_command = 0;
    while ($fgets(line, stimulus) > 0) begin
      line_number++;
      command = word(line, 0);
      if (command == "" || command[0] == "#")
        continue;
      time_word = word(line, 1);
      argument = word(line, 2);
      if (word(line, 3) != "")
        fail("too many words");
      if (!is_number(time_word))
        fail($sformatf("time '%s' is not a number", time_word));
      command_time = time_word.atoreal();
      if (command_time < 0.0)
        fail("time is negative");
      if (command_time < previous_time)
        fail($sformatf("time %g ns goes back from %g ns", command_time, previous_time));
      previous_time = command_time;
      command_step = longint'($floor(command_time / channel.STEP_NS + 0.5));

      // check the argument of each command
      if (command == "end") begin
        if (argument != "")
          fail("end takes only a time");
      end else if (command == "code") begin
        if (!(argument.len() == 1 && argument[0] >= "1" && argument[0] <= "7"))
          fail($sformatf("code '%s' is not 1 to 7", argument));
      end else if (command == "gain" || command == "reset" || command == "hold") begin
        if (level(argument) < 0)
          fail($sformatf("%s level '%s' is not 0 or 1", command, argument));
      end else if (command == "event") begin
        if (!is_number(argument))
          fail($sformatf("charge '%s' is not a number", argument));
      end else if (command == "current") begin
        if (!is_number(argument))
          fail($sformatf("current '%s' is not a number", argument));
      end else if (command == "sample" || command == "probe") begin
        if (!is_name(argument))
          fail($sformatf("'%s' is not a name", argument));
      end else begin
        fail($sformatf("unknown command '%s'", command));
      end
      have_command = 1;
      break;
    end
  endtask

  // apply a command at the current step
  task automatic apply_command();
    if (command == "end") begin
      stopping = 1;
    end else if (command == "code") begin
      channel.code = argument.atoi();
    end else if (command == "gain") begin
      channel.gain = level(argument);
    end else if (command == "reset") begin
      channel.reset = level(argument) == 1;
    end else if (command == "hold") begin
      channel.hold = level(argument) == 1;
    end else if (command == "event") begin
      channel.inject(argument.atoreal());
    end else if (command == "current") begin
      channel.dc_a = argument.atoreal() * 1e-6;
    end else begin
      printed_names.push_back(argument);
      printed_probes.push_back(command == "probe");
    end
  endtask

  // advance the model one step and write its trace row
  task advance();
    channel.advance();
    if (trace != 0) begin
      trace_count++;
      if (trace_count == trace_every) begin
        trace_count = 0;
        $fdisplay(trace, "%.6f %.12g %.12g %.12g %.12g", step * channel.STEP_NS,
                  channel.csa, channel.fvf, channel.sh, channel.out);
      end
    end
    step++;
  endtask

  task automatic print_samples();
    while (printed_names.size() > 0) begin
      if (printed_probes[0]) begin
        $display("%s_csa = %.15g", printed_names[0], channel.csa);
        $display("%s_fvf = %.15g", printed_names[0], channel.fvf);
        $display("%s_sh = %.15g", printed_names[0], channel.sh);
        $display("%s_out = %.15g", printed_names[0], channel.out);
        $display("%s_servo = %.15g", printed_names[0], channel.servo_a);
        $display("%s_blh = %.15g", printed_names[0], channel.blh_hold_v);
      end else begin
        $display("%s = %.15g", printed_names[0], channel.out);
      end
      void'(printed_names.pop_front());
      void'(printed_probes.pop_front());
    end
  endtask

  initial begin
    string trace_path;
    channel.start();

    // open the stimulus and the trace
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "ERROR: no stimulus file, give +stimulus=PATH");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "ERROR: cannot open stimulus file %s", stimulus_path);
    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "ERROR: cannot write trace file %s", trace_path);
      $fdisplay(trace, "time_ns csa fvf sh out");
    end
    if (!$value$plusargs("trace_every=%d", trace_every))
      trace_every = 4;
    if (trace_every < 1)
      $fatal(1, "ERROR: trace_every must be at least 1");
    trace_count = trace_every - 1;

    // run from command to command, with a plain loop in between
    // Commands at one time act together. Controls and events set up the step at that
    // time, and samples print the state after it, whatever their order in the file.
    step = 0;
    line_number = 0;
    previous_time = 0.0;
    stopping = 0;
    read_command();
    while (have_command) begin
      while (step < command_step)
        advance();
      while (have_command && command_step <= step) begin
        apply_command();
        if (stopping)
          break;
        read_command();
      end
      advance();
      print_samples();
      if (stopping)
        break;
    end

    $fclose(stimulus);
    if (trace != 0)
      $fclose(trace);
    $display("steps = %0d", step);
    $finish(0);
  end

endmodule
