// Sampler, demultiplexer and word clock model

`timescale 1ns/1fs

module lane_data_model #(
  parameter int  SLOTS = 16384,
  parameter real SLOT_NS = 0.8,
  parameter real STOP_DELAY_NS = 0.0,
  parameter real CLOCK_TO_Q_NS = 0.15,
  parameter real WCK_DELAY_NS = 0.1
) (
  input  logic       half,
  input  logic       freeze,
  output logic [7:0] q,
  output logic       wck
);

  // line level for each half period of ck
  logic line [SLOTS];
  int   length;

  logic ck;
  logic running;
  logic even_sampler;
  logic odd_sampler;
  logic [3:0] even_shift;
  logic [3:0] odd_shift;
  logic [1:0] fall_count;
  logic wck_even;
  logic wck_odd;
  real  freeze_rise_ns;
  real  stop_ns [$];
  real  start_ns [$];

  initial begin
    ck = 1'b0;
    running = 1'b0;
    even_sampler = 1'b0;
    odd_sampler = 1'b0;
    even_shift = 4'd0;
    odd_shift = 4'd0;
    fall_count = 2'd0;
    wck_even = 1'b0;
    wck_odd = 1'b0;
    q = 8'd0;
    wck = 1'b0;
    length = 0;
    freeze_rise_ns = -1.0;
  end

  always @(posedge freeze)
    freeze_rise_ns = $realtime;

  // clear the line and the pipeline
  task automatic clear();
    for (int slot = 0; slot < SLOTS; slot++)
      line[slot] = 1'b0;
    length = 0;
    ck = 1'b0;
    running = 1'b0;
    even_sampler = 1'b0;
    odd_sampler = 1'b0;
    even_shift = 4'd0;
    odd_shift = 4'd0;
    fall_count = 2'd0;
    wck_even = 1'b0;
    wck_odd = 1'b0;
    q = 8'd0;
    wck = 1'b0;
    stop_ns.delete();
    start_ns.delete();
  endtask

  // append one bit: one slot at 1.25 Gb/s, two at 625 Mb/s
  task automatic append(input logic value, input logic half_rate);
    line[length] = value;
    length = length + 1;
    if (!half_rate) begin
      line[length] = value;
      length = length + 1;
    end
  endtask

  // one edge of ck with the sampler, shift registers and word divider behind it
  task automatic clock_edge(input int slot);
    ck = ~ck;
    if (ck) begin
      even_shift = {even_sampler, even_shift[3:1]};
      even_sampler = line[slot];
      if (!wck_odd && wck_even)
        q[7:4] <= #(CLOCK_TO_Q_NS) odd_shift;
      wck_odd = wck_even;
      wck <= #(WCK_DELAY_NS) wck_odd;
    end else begin
      odd_shift = {odd_sampler, odd_shift[3:1]};
      odd_sampler = line[slot];
      fall_count = fall_count + 2'd1;
      if (!wck_even && !fall_count[1])
        q[3:0] <= #(CLOCK_TO_Q_NS) even_shift;
      wck_even = !fall_count[1];
    end
  endtask

  // Play the line. The clock starts on a data edge while freeze is low and stops
  // at the first slot after freeze rises, low in full-rate mode so that it restarts
  // rising. The transistor lane's last ck edge came 0.34 to 1.46 ns after freeze in
  // its decks, and can come up to one ck edge earlier at another phase of freeze
  // against the ring, so the model takes no edge after freeze at all.
  task automatic play();
    for (int slot = 0; slot < length; slot++) begin
      if (running && freeze && freeze_rise_ns >= 0.0 &&
          $realtime >= freeze_rise_ns + STOP_DELAY_NS && (half || !ck)) begin
        running = 1'b0;
        stop_ns.push_back($realtime);
      end
      if (!running && !freeze && slot > 0 && line[slot] != line[slot - 1]) begin
        running = 1'b1;
        start_ns.push_back($realtime);
      end
      if (running)
        clock_edge(slot);
      #(SLOT_NS);
    end
  endtask

endmodule
