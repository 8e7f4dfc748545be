`timescale 1ns/1ps

module chatrim_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       det,
  input  logic [5:0] fuse_code,
  output logic       trim_en,
  output logic [5:0] code,
  output logic [5:0] code_out,
  output logic       done
);

  typedef enum logic [1:0] {
    IDLE,
    SIGN,
    TRIAL,
    HOLD
  } state_t;

  // keep the binary state code, so that every flop resets to zero and none needs a set
  (* fsm_encoding = "none" *)
  state_t     state;
  logic       start_q;
  logic [4:0] trial;
  logic [5:0] search;
  logic       flipped;
  logic [4:0] kept;

  // det was ~sign at the sign decision, so det equal to the sign means overcorrected
  assign flipped = det == search[5];
  assign kept    = flipped ? search[4:0] & ~trial : search[4:0];

  // dac and fuse outputs
  assign code     = trim_en ? search : fuse_code;
  assign code_out = done ? search : 6'b0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      start_q <= 1'b0;
      trim_en <= 1'b0;
      trial   <= 5'b0;
      search  <= 6'b0;
      done    <= 1'b0;
    end else begin
      start_q <= start;

      case (state)
        IDLE: begin
          if (start_q) begin
            state   <= SIGN;
            trim_en <= 1'b1;
            search  <= 6'b0;
            done    <= 1'b0;
          end
        end

        SIGN: begin
          state  <= TRIAL;
          search <= {~det, 5'b10000};
          trial  <= 5'b10000;
        end

        TRIAL: begin
          search[4:0] <= kept | (trial >> 1);
          trial       <= trial >> 1;
          if (trial[0]) begin
            state <= HOLD;
            done  <= 1'b1;
          end
        end

        HOLD: begin
          if (!start_q) begin
            state   <= IDLE;
            trim_en <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
