`timescale 1ns / 1ps

module trim_ctrl #(
    parameter int READY_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       trim_load,
    input  logic [6:0] trim_in,
    input  logic       cmp_out,
    output logic [6:0] trim_code,
    output logic       trim_done,
    output logic       pol,
    output logic       cmp_en
);

  localparam int READY_WIDTH = $clog2(READY_CYCLES + 1);

  // reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // tester inputs
  logic [2:0] start_sync;
  logic [2:0] load_sync;
  logic       start_edge;
  logic       load_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= 3'b000;
      load_sync  <= 3'b000;
    end else begin
      start_sync <= {start_sync[1:0], trim_start};
      load_sync  <= {load_sync[1:0], trim_load};
    end

  // a start already asserted at reset release counts as an edge and waits for ready
  assign start_edge = start_sync[1] & ~start_sync[2];
  assign load_edge  = load_sync[1] & ~load_sync[2];

  // decision taken on the falling edge, one cycle after the strobe
  logic decision;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) decision <= 1'b0;
    else decision <= cmp_out;

  // start-up wait
  // the clock generator holds 2a until the fourth clk rise after reset, and the first phase 2
  // after the phase 1 that follows is the first valid sample. the reset synchroniser takes two
  // rises and this wait two more, so the first trial is launched on the fifth rise and used in
  // the second valid phase 2, or in the first if the clock generator saw reset one rise later
  // a start held from reset reaches start_edge on the fourth rise, as ready rises, so it
  // launches on the fifth; start_pending keeps an earlier start only for a longer wait
  logic [READY_WIDTH-1:0] ready_count;
  logic                   ready;
  logic                   start_pending;

  assign ready = (ready_count == READY_WIDTH'(READY_CYCLES));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) ready_count <= '0;
    else if (!ready) ready_count <= ready_count + 1'b1;

  // search
  // the two searches take turns, one clk cycle each. a trial code launched on a clk rise is
  // used in the phase 2 that follows, judged by the strobe on the next rise and captured on
  // the fall after it, which is inside the other search's cycle, so each search gets its
  // decision back just before its next turn and neither waits for the other
  typedef enum logic {
    IDLE,
    SEARCH
  } state_t;

  state_t            state;
  logic              turn;
  logic [1:0]        launched;
  logic [2:0]        bit_index [2];
  logic [5:0]        search [2];
  logic [5:0]        trial;
  logic              too_high;
  logic [5:0]        result;
  logic signed [6:0] first_signed;
  logic signed [6:0] second_signed;
  logic [6:0]        kept;

  // the search whose turn it is judges with its own polarity, low for the first, high for the second
  assign trial = search[turn] | (6'b000001 << bit_index[turn]);
  assign too_high = decision ^ turn;
  assign result = too_high ? search[turn] : trial;

  // searches run in offset binary, 0.25 mV steps; the code applied is twice the signed value
  function automatic logic [6:0] to_code(input logic [5:0] offset_binary);
    to_code = {~offset_binary[5], offset_binary[4:0], 1'b0};
  endfunction

  // sum of both signed results in 0.125 mV steps, plus the centring half step, which keeps the
  // code within one step of ideal. the sum runs from -63 to +63 and cannot overflow. the second
  // search ends on the last turn, so its result is taken before it is stored
  assign first_signed = {~search[0][5], ~search[0][5], search[0][4:0]};
  assign second_signed = {~result[5], ~result[5], result[4:0]};
  assign kept = first_signed + second_signed + 7'sd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      turn          <= 1'b0;
      launched      <= 2'b00;
      bit_index[0]  <= 3'd5;
      bit_index[1]  <= 3'd5;
      search[0]     <= 6'd0;
      search[1]     <= 6'd0;
      start_pending <= 1'b0;
      trim_code     <= 7'd0;
      trim_done     <= 1'b0;
      pol           <= 1'b0;
      cmp_en        <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge) start_pending <= 1'b1;

          if ((start_edge || start_pending) && ready) begin
            start_pending <= 1'b0;
            trim_done     <= 1'b0;
            cmp_en        <= 1'b1;
            pol           <= 1'b0;
            turn          <= 1'b1;
            launched      <= 2'b01;
            bit_index[0]  <= 3'd5;
            bit_index[1]  <= 3'd5;
            search[0]     <= 6'd0;
            search[1]     <= 6'd0;
            trim_code     <= to_code(6'b100000);
            state         <= SEARCH;
          end else if (load_edge) begin
            trim_done <= 1'b0;
            trim_code <= trim_in;
          end
        end

        SEARCH: begin
          turn <= ~turn;

          if (!launched[turn]) begin
            launched[turn] <= 1'b1;
            pol            <= turn;
            trim_code      <= to_code(6'b100000);
          end else if (bit_index[turn] != 3'd0) begin
            search[turn]    <= result;
            bit_index[turn] <= bit_index[turn] - 1'b1;
            pol             <= turn;
            trim_code       <= to_code(result | (6'b000001 << (bit_index[turn] - 1'b1)));
          end else if (!turn) begin
            // the first search ends; the second search's last trial is still being judged
            search[0] <= result;
          end else begin
            trim_code <= kept;
            trim_done <= 1'b1;
            cmp_en    <= 1'b0;
            pol       <= 1'b0;
            state     <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
