// Conversion sequencer and counters of the SIGIL converter.

module sigil_ctrl (
    input  logic        clk,
    input  logic        pd,          // asynchronous, active high
    input  logic [1:0]  osr,
    input  logic        comp,        // comparator decision D
    output logic        run,
    output logic        rst,
    output logic        eoc,
    output logic [16:0] dout
);

  // STATES
  typedef enum logic [2:0] {
    OFF   = 3'b000,
    WAIT  = 3'b001,
    RESET = 3'b011,
    INTEG = 3'b110
  } state_t;

  localparam int unsigned WAIT_CYCLES = 4;

  state_t      state;
  logic [1:0]  pd_sync;
  logic [1:0]  osr_meta, osr_sync;
  logic [1:0]  osr_q;
  logic [2:0]  wait_count;
  logic [16:0] cycle_count;
  logic [16:0] ones;
  logic [16:0] cycles_needed;

  // PD RELEASE SYNCHRONISER
  always_ff @(posedge clk or posedge pd) begin
    if (pd) pd_sync <= 2'b11;
    else    pd_sync <= {pd_sync[0], 1'b0};
  end

  // OSR SYNCHRONISER
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      osr_meta <= 2'b00;
      osr_sync <= 2'b00;
    end else begin
      osr_meta <= osr;
      osr_sync <= osr_meta;
    end
  end

  always_comb begin
    unique case (osr_q)
      2'b00:   cycles_needed = 17'd128;
      2'b01:   cycles_needed = 17'd4096;
      default: cycles_needed = 17'd65536;
    endcase
  end

  // SEQUENCER
  state_t state_next;

  always_comb begin
    state_next = state;
    unique case (state)
      OFF:     if (!pd_sync[1]) state_next = WAIT;
      WAIT:    if (wait_count >= 3'(WAIT_CYCLES - 1)) state_next = RESET;
      RESET:   state_next = INTEG;
      INTEG:   if (cycle_count + 17'd1 >= cycles_needed) state_next = RESET;
      default: state_next = OFF;
    endcase
  end

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      state       <= OFF;
      wait_count  <= '0;
      cycle_count <= '0;
      osr_q       <= 2'b00;
      eoc         <= 1'b0;
      dout        <= '0;
      run         <= 1'b0;
      rst         <= 1'b1;
    end else begin
      state <= state_next;
      run   <= (state_next == RESET) || (state_next == INTEG);
      rst   <= (state_next != INTEG);
      eoc   <= (state == INTEG) && (state_next == RESET);
      wait_count  <= (state == WAIT) ? wait_count + 3'd1 : '0;
      cycle_count <= (state == INTEG) ? cycle_count + 17'd1 : '0;
      if (state == RESET) osr_q <= osr_sync;
      // The ones counter took this cycle's decision at the falling edge.
      if ((state == INTEG) && (state_next == RESET)) dout <= ones;
    end
  end

  // ONES COUNTER
  // D is sampled at the falling edge, in the middle of the cycle that it steers.
  always_ff @(negedge clk or posedge pd) begin
    if (pd)                  ones <= '0;
    else if (state == INTEG) ones <= ones + 17'(comp);
    else                     ones <= '0;
  end

endmodule
