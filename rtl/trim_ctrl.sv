`timescale 1ns / 1ps

module trim_ctrl #(
    parameter int SETTLE = 0,
    parameter int READY_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    input  logic       cmp_out,
    output logic [5:0] trim_code,
    output logic       trim_done,
    output logic       pol,
    output logic       cmp_en
);

  localparam int STEP_CYCLES = 2 + SETTLE;
  localparam int READY_WIDTH = $clog2(READY_CYCLES + 1);
  localparam int WAIT_WIDTH = $clog2(STEP_CYCLES + 1);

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
  // the clock generator ties x to vcm for four cycles after reset, so a start
  // waits here until the stage has run closed loop again
  logic [READY_WIDTH-1:0] ready_count;
  logic                   ready;
  logic                   start_pending;

  assign ready = (ready_count == READY_WIDTH'(READY_CYCLES));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) ready_count <= '0;
    else if (!ready) ready_count <= ready_count + 1'b1;

  // search
  typedef enum logic [1:0] {
    IDLE,
    STEP,
    FINISH
  } state_t;

  state_t                state;
  logic                  second_pass;
  logic [2:0]            bit_index;
  logic [4:0]            search;
  logic [4:0]            first_result;
  logic [WAIT_WIDTH-1:0] wait_count;
  logic [4:0]            trial;
  logic                  too_high;
  logic [4:0]            result;
  logic signed [5:0]     first_signed;
  logic signed [5:0]     second_signed;
  logic [5:0]            kept;

  assign trial = search | (5'b00001 << bit_index);
  assign too_high = decision ^ pol;
  assign result = too_high ? search : trial;

  // searches run in offset binary, 0.5 mV steps; the code applied is twice the signed value
  function automatic logic [5:0] to_code(input logic [4:0] offset_binary);
    return {~offset_binary[4], offset_binary[3:0], 1'b0};
  endfunction

  // sum of both signed results in 0.25 mV steps, plus the centring half step
  assign first_signed = {~first_result[4], ~first_result[4], first_result[3:0]};
  assign second_signed = {~search[4], ~search[4], search[3:0]};
  assign kept = first_signed + second_signed + 6'sd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      second_pass   <= 1'b0;
      bit_index     <= 3'd4;
      search        <= 5'd0;
      first_result  <= 5'd0;
      wait_count    <= '0;
      start_pending <= 1'b0;
      trim_code     <= 6'd0;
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
            second_pass   <= 1'b0;
            bit_index     <= 3'd4;
            search        <= 5'd0;
            wait_count    <= '0;
            trim_code     <= to_code(5'b10000);
            state         <= STEP;
          end else if (load_edge) begin
            trim_done <= 1'b0;
            trim_code <= trim_in;
          end
        end

        STEP: begin
          if (wait_count != WAIT_WIDTH'(STEP_CYCLES - 1)) begin
            wait_count <= wait_count + 1'b1;
          end else begin
            wait_count <= '0;

            if (bit_index != 3'd0) begin
              search    <= result;
              bit_index <= bit_index - 1'b1;
              trim_code <= to_code(result | (5'b00001 << (bit_index - 1'b1)));
            end else if (!second_pass) begin
              first_result <= result;
              second_pass  <= 1'b1;
              pol          <= 1'b1;
              search       <= 5'd0;
              bit_index    <= 3'd4;
              trim_code    <= to_code(5'b10000);
            end else begin
              search <= result;
              state  <= FINISH;
            end
          end
        end

        FINISH: begin
          trim_code <= kept;
          trim_done <= 1'b1;
          cmp_en    <= 1'b0;
          pol       <= 1'b0;
          state     <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
