`timescale 1ns / 1ps

module sigil_ctrl_tb;

  localparam realtime PERIOD = 976.5625;       // 1.024 MHz
  localparam realtime QUARTER = PERIOD / 4.0;  // PD, OSR and deposits act here, away from both edges
  localparam int unsigned MAX_CYCLES = 65536;

  logic        clk = 1'b0;
  logic        pd;
  logic [1:0]  osr = 2'b00;
  logic        comp = 1'b0;
  logic        run, rst, eoc;
  logic [16:0] dout;

  sigil_ctrl dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  // CHECK RECORDS
  int checks = 0;
  int failed = 0;

  task automatic report(input string label, input bit pass, input string note);
    checks++;
    if (pass) $display("CHECK %s PASS", label);
    else begin
      failed++;
      $display("CHECK %s FAIL %s", label, note);
    end
  endtask

  function automatic bit outputs_are(input bit run_value, input bit rst_value, input bit eoc_value,
                                     input logic [16:0] dout_value);
    return run === run_value && rst === rst_value && eoc === eoc_value && dout === dout_value;
  endfunction

  function automatic string outputs_text();
    return $sformatf("run=%b rst=%b eoc=%b dout=%0d (%b)", run, rst, eoc, dout, dout);
  endfunction

  // REFERENCE SEQUENCE
  typedef enum {PH_PD, PH_RELEASED, PH_UPSET, PH_OFF, PH_WAIT, PH_RESET, PH_INTEG} phase_t;

  phase_t      phase = PH_PD;
  int          remaining = 0;
  bit          expect_run = 1'b0, expect_rst = 1'b1, expect_eoc = 1'b0;
  logic [16:0] expect_dout = '0;
  int          edges_since_osr = 1000;
  int          completed = 0;          // conversions that reached their EOC
  int          cycle_index = 0;        // integration cycle within the conversion

  // Streams are queued by the plan and taken one for each integration phase.
  int          queue_index [0:255];
  int          queue_cycles [0:255];
  int          queue_ones [0:255];
  int          queue_head = 0, queue_tail = 0;
  logic        stream [0:MAX_CYCLES-1];
  int          stream_cycles = 0;
  int          stream_ones = 0;
  string       folder;

  bit          plan_ok = 1'b1;
  string       plan_note = "";
  realtime     comp_delay = 20.0;
  int          junk_seed = 7;

  task automatic plan_error(input string note);
    if (plan_ok) plan_note = note;
    plan_ok = 1'b0;
  endtask

  function automatic int cycles_for(input logic [1:0] code);
    case (code)
      2'b00:   return 128;
      2'b01:   return 4096;
      default: return 65536;
    endcase
  endfunction

  // OPEN CHECKS
  // At most one conversion, one start-up and one PD interval are open at a time.
  bit          conversion_open = 1'b0;
  int          conversion_number = 0;
  bit          sequence_ok, hold_ok, eoc_ok, count_ok;
  string       sequence_note, hold_note, eoc_note, count_note;
  bit          ending = 1'b0;          // the reset cycle that closes the conversion

  bit          start_open = 1'b0;
  int          start_number = 0;
  bit          start_ok;
  string       start_note;

  bit          pd_open = 1'b0;
  int          pd_number = 0;
  bit          pd_held_ok;
  string       pd_held_note;
  bit          pd_settling = 1'b0;     // registers deposited after PD rose are cleared at the next clock edge

  task automatic open_conversion();
    conversion_open = 1'b1;
    conversion_number++;
    sequence_ok = 1'b1; hold_ok = 1'b1; eoc_ok = 1'b1; count_ok = 1'b1;
    sequence_note = ""; hold_note = ""; eoc_note = ""; count_note = "";
  endtask

  task automatic close_conversion(input bit complete);
    string label;
    label = $sformatf("conv%0d", conversion_number);
    report({label, ".sequence"}, sequence_ok, sequence_note);
    report({label, ".hold"}, hold_ok, hold_note);
    if (complete) begin
      report({label, ".eoc"}, eoc_ok, eoc_note);
      report({label, ".count"}, count_ok, count_note);
    end
    conversion_open = 1'b0;
    ending = 1'b0;
  endtask

  task automatic open_start();
    start_open = 1'b1;
    start_number++;
    start_ok = 1'b1;
    start_note = "";
  endtask

  task automatic close_start();
    report($sformatf("start%0d.sequence", start_number), start_ok, start_note);
    start_open = 1'b0;
  endtask

  task automatic load_stream();
    string path;
    int number, ones;
    if (queue_head == queue_tail) begin
      plan_error($sformatf("no stream queued for conversion %0d", conversion_number));
      stream_cycles = 0;
      stream_ones = -1;
      return;
    end
    number = queue_index[queue_head];
    stream_cycles = queue_cycles[queue_head];
    stream_ones = queue_ones[queue_head];
    queue_head++;
    if (stream_cycles < 1 || stream_cycles > MAX_CYCLES) begin
      plan_error($sformatf("stream %0d has %0d cycles", number, stream_cycles));
      return;
    end
    for (int k = 0; k < MAX_CYCLES; k++) stream[k] = 1'bx;
    path = $sformatf("%s/stream_%0d.mem", folder, number);
    $readmemb(path, stream, 0, stream_cycles - 1);

    // The count in the plan must be the stream's own.
    ones = 0;
    for (int k = 0; k < stream_cycles; k++) begin
      if (stream[k] !== 1'b0 && stream[k] !== 1'b1) begin
        plan_error({"stream file short, garbled or missing: ", path});
        return;
      end
      ones += stream[k];
    end
    if (ones != stream_ones) plan_error($sformatf("stream %0d holds %0d ones, the plan says %0d", number, ones,
                                                  stream_ones));
  endtask

  // Runs at every rising edge with PD low; the outputs that the edge loads follow the new phase.
  task automatic advance();
    int cycles;
    case (phase)
      PH_RELEASED: begin phase = PH_OFF; remaining = 2; end
      PH_UPSET:    begin phase = PH_OFF; remaining = 1; end
      PH_OFF:      begin phase = PH_WAIT; remaining = 4; end
      PH_WAIT: begin
        phase = PH_RESET; remaining = 1;
        expect_run = 1'b1;
      end
      PH_RESET: begin
        if (start_open) close_start();
        if (edges_since_osr < 3) plan_error("OSR changed within three cycles of a reset cycle");
        cycles = cycles_for(osr);
        open_conversion();
        load_stream();
        if (stream_cycles != cycles)
          plan_error($sformatf("conversion %0d runs %0d cycles, its stream has %0d",
                               conversion_number, cycles, stream_cycles));
        phase = PH_INTEG; remaining = cycles; cycle_index = 0;
        expect_rst = 1'b0;
        expect_eoc = 1'b0;
      end
      PH_INTEG: begin
        phase = PH_RESET; remaining = 1;
        expect_rst = 1'b1;
        expect_eoc = 1'b1;
        expect_dout = stream_ones;
        ending = 1'b1;
        completed++;
      end
      default: ;
    endcase
    if (phase == PH_OFF || phase == PH_WAIT) begin
      expect_run = 1'b0; expect_rst = 1'b1; expect_eoc = 1'b0;
    end
  endtask

  always @(posedge clk) begin
    edges_since_osr++;
    pd_settling = 1'b0;
    if (phase != PH_PD) begin
      if (phase == PH_INTEG) cycle_index++;
      remaining--;
      if (remaining <= 0) advance();
    end

    // Decision for the cycle: the stream while integrating, junk elsewhere to show that it is ignored
    if (phase == PH_INTEG) comp <= #(comp_delay) stream[cycle_index];
    else                   comp <= #(comp_delay) 1'($random(junk_seed));
  end

  // CHECKS AT MID-CYCLE
  always @(negedge clk) begin
    if (pd === 1'b1) begin
      if (pd_open && !pd_settling && !outputs_are(0, 1, 0, '0) && pd_held_ok) begin
        pd_held_ok = 1'b0;
        pd_held_note = $sformatf("at %0t: %s", $realtime, outputs_text());
      end
    end else if (conversion_open) begin
      if ((run !== expect_run || rst !== expect_rst) && sequence_ok) begin
        sequence_ok = 1'b0;
        sequence_note = $sformatf("cycle %0d at %0t: %s, expected run=%b rst=%b", cycle_index, $realtime,
                                  outputs_text(), expect_run, expect_rst);
      end
      if (eoc !== expect_eoc && eoc_ok) begin
        eoc_ok = 1'b0;
        eoc_note = $sformatf("cycle %0d at %0t: eoc=%b, expected %b", cycle_index, $realtime, eoc, expect_eoc);
      end
      if (ending) begin
        if (dout !== expect_dout) begin
          count_ok = 1'b0;
          count_note = $sformatf("dout=%0d (%b), model %0d", dout, dout, expect_dout);
        end
        close_conversion(1'b1);
      end else if (dout !== expect_dout && hold_ok) begin
        hold_ok = 1'b0;
        hold_note = $sformatf("cycle %0d at %0t: dout=%0d (%b), held %0d", cycle_index, $realtime, dout, dout,
                              expect_dout);
      end
    end else if (start_open) begin
      if (!outputs_are(expect_run, expect_rst, expect_eoc, expect_dout) && start_ok) begin
        start_ok = 1'b0;
        start_note = $sformatf("at %0t: %s, expected run=%b rst=%b eoc=%b dout=%0d", $realtime, outputs_text(),
                               expect_run, expect_rst, expect_eoc, expect_dout);
      end
    end
  end

  // EOC PULSES
  // Every pulse must last one clock period; pulses are counted against the completed conversions.
  realtime eoc_rise = 0.0;
  int      eoc_pulses = 0;
  bit      eoc_width_ok = 1'b1;
  string   eoc_width_note = "";

  always @(posedge eoc) eoc_rise = $realtime;

  always @(negedge eoc) begin
    if (pd !== 1'b1 && eoc_rise > 0.0) begin
      eoc_pulses++;
      if ((($realtime - eoc_rise) - PERIOD > 0.01 || PERIOD - ($realtime - eoc_rise) > 0.01) && eoc_width_ok) begin
        eoc_width_ok = 1'b0;
        eoc_width_note = $sformatf("pulse at %0t lasted %0t", eoc_rise, $realtime - eoc_rise);
      end
    end
  end

  // STIMULUS ACTIONS
  task automatic deposit(input int seed);
    int value;
    int state_code;
    value = seed;
    state_code = $random(value) & 7;

    // Icarus refuses a plain assignment to the enum state and has no $cast, so the code goes in through $sscanf.
    void'($sscanf($sformatf("%0d", state_code), "%d", dut.state));
    dut.pd_sync     = $random(value);
    dut.osr_meta    = $random(value);
    dut.osr_sync    = $random(value);
    dut.osr_q       = $random(value);
    dut.wait_count  = $random(value);
    dut.cycle_count = $random(value);
    dut.ones        = $random(value);
    dut.eoc         = $random(value);
    dut.dout        = $random(value);
    dut.run         = $random(value);
    dut.rst         = $random(value);
    if (pd === 1'b1) pd_settling = 1'b1;
  endtask

  // Unused state code with PD low: the controller must fall back to OFF and start again.
  task automatic upset(input int code);
    if (code == 0 || code == 1 || code == 3 || code == 6) plan_error($sformatf("state code %0d is in use", code));
    if (ending) plan_error("upset in the EOC cycle");
    void'($sscanf($sformatf("%0d", code), "%d", dut.state));
    if (conversion_open) close_conversion(1'b0);
    if (start_open) close_start();
    open_start();
    phase = PH_UPSET;
    remaining = 1;
  endtask

  task automatic power_down();
    if (ending) plan_error("PD in the EOC cycle");
    if (conversion_open) close_conversion(1'b0);
    if (start_open) close_start();
    pd = 1'b1;
    pd_number++;
    pd_open = 1'b1;
    pd_held_ok = 1'b1;
    pd_held_note = "";
    phase = PH_PD;
    expect_run = 1'b0; expect_rst = 1'b1; expect_eoc = 1'b0; expect_dout = '0;
    #5;
    report($sformatf("pd%0d.outputs", pd_number), outputs_are(0, 1, 0, '0), outputs_text());
  endtask

  task automatic power_up();
    if (pd_open) report($sformatf("pd%0d.held", pd_number), pd_held_ok, pd_held_note);
    pd_open = 1'b0;
    pd = 1'b0;
    open_start();
    phase = PH_RELEASED;
    remaining = 1;
  endtask

  task automatic next_quarter();
    @(posedge clk);
    #(QUARTER);
  endtask

  // PLAN
  // One command a line, four fields: verb and three integers.
  initial begin
    int fd, count, a, b, c;
    string verb, path;
    realtime limit;

    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("dir=%s", folder)) folder = ".";
    path = {folder, "/plan.txt"};
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end

    forever begin
      count = $fscanf(fd, "%s %d %d %d", verb, a, b, c);
      if (count <= 0) break;
      if (count != 4) begin
        plan_error("garbled plan line");
        break;
      end
      if (verb == "deposit") deposit(a);
      else if (verb == "pd") begin
        if (a != 0) power_down();
        else        power_up();
      end else if (verb == "osr") begin
        osr = a[1:0];
        edges_since_osr = 0;
      end else if (verb == "delay") comp_delay = a;
      else if (verb == "upset") upset(a);
      else if (verb == "stream") begin
        queue_index[queue_tail] = a;
        queue_cycles[queue_tail] = b;
        queue_ones[queue_tail] = c;
        queue_tail++;
      end else if (verb == "start") #(a);
      else if (verb == "cycles") repeat (a) next_quarter();
      else if (verb == "until") begin
        limit = $realtime + 200000.0 * PERIOD;
        do next_quarter();
        while (!(phase == PH_INTEG && conversion_number == a && cycle_index >= b) && $realtime < limit);
        if ($realtime >= limit) plan_error($sformatf("conversion %0d never reached cycle %0d", a, b));
      end else if (verb == "eoc") begin
        limit = $realtime + 140000.0 * PERIOD;
        do next_quarter();
        while (completed < a && $realtime < limit);
        if (completed < a) plan_error($sformatf("EOC %0d never came", a));
      end else plan_error({"unknown plan verb ", verb});
    end
    $fclose(fd);

    next_quarter();
    if (conversion_open) close_conversion(1'b0);
    if (start_open) close_start();
    if (pd_open) report($sformatf("pd%0d.held", pd_number), pd_held_ok, pd_held_note);
    if (queue_head != queue_tail) plan_error($sformatf("%0d streams left unused", queue_tail - queue_head));
    report("eoc.width", eoc_width_ok, eoc_width_note);
    report("eoc.pulses", eoc_pulses == completed, $sformatf("%0d pulses, %0d conversions", eoc_pulses, completed));
    report("plan", plan_ok, plan_note);
    $display("DONE checks=%0d failed=%0d", checks, failed);
    $finish;
  end

endmodule
