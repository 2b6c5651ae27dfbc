`timescale 1ns / 1ps

module sigil_ctrl_reset_tb;

  localparam realtime PERIOD = 976.5625;

  logic        clk = 1'b0;
  logic        pd;                     // unknown until it rises
  logic [1:0]  osr = 2'b00;
  logic        comp = 1'b0;
  logic        run, rst, eoc;
  logic [16:0] dout;
  logic [19:0] outputs;
  logic [19:0] unknown = '0;           // output bits seen X or Z at any check
  int          junk_seed = 3;
  int          samples = 0;

  sigil_ctrl dut (.*);

  assign outputs = {dout, eoc, rst, run};

  always #(PERIOD / 2.0) clk = ~clk;

  always @(posedge clk) comp <= #20 1'($random(junk_seed));

  function automatic string output_name(input int bit_index);
    case (bit_index)
      0:       return "run";
      1:       return "rst";
      2:       return "eoc";
      default: return $sformatf("dout[%0d]", bit_index - 3);
    endcase
  endfunction

  task automatic sample();
    for (int bit_index = 0; bit_index < 20; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    samples++;
  endtask

  initial begin
    // No register has an initial value; PD rises out of X as the supplies come up.
    #1 pd = 1'b1;
    #5 sample();

    repeat (4) @(negedge clk) sample();

    #(PERIOD / 4.0) pd = 1'b0;
    repeat (160) @(negedge clk) sample();

    $display("SAMPLES %0d", samples);
    for (int bit_index = 0; bit_index < 20; bit_index++)
      if (unknown[bit_index]) $display("UNKNOWN %s", output_name(bit_index));
    $display("RESET_UNKNOWNS %0d", $countones(unknown));
    $finish;
  end

endmodule
