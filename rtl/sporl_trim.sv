// Pump trim code from the Kvco count difference and the ratio, nearest on a log scale.
module sporl_trim
  import sporl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] delta,  // c+ - c-, positive
  input  logic [1:0]  msel,
  output logic        done,
  output logic [4:0]  code
);

  // The design point (47 uA at code 16, Kvco 1050 MHz/V at N = 32, a count difference of 201.6)
  // gives (20 + m) / width = 36 M / delta for Icp * Kvco / N held constant.
  typedef enum logic [1:0] {IDLE, SCAN, SQUARE, PICK} step_t;

  step_t       step;
  logic [4:0]  index;
  logic [11:0] measured;     // delta, up to 4095
  logic [8:0]  wanted;       // 36 M, up to 288
  logic [23:0] measured_sq;  // up to 16 769 025
  logic [16:0] wanted_sq;    // up to 82 944

  logic [16:0] have;         // delta (20 + m), up to 110 565
  logic [12:0] need;         // 36 M width, up to 8 064
  logic [4:0]  lower;
  logic [9:0]  units_pair;   // up to 27 * 27
  logic [9:0]  width_pair;   // up to 28 * 28
  logic [33:0] left;         // up to 65 028 096
  logic [33:0] right;        // up to 12 224 619 225

  always_comb begin
    have       = 17'(measured) * 17'(trim_units(index));
    need       = 13'(wanted) * 13'(trim_width(index));
    lower      = index - 5'd1;
    units_pair = 10'(trim_units(lower)) * 10'(trim_units(index));
    width_pair = 10'(trim_width(lower)) * 10'(trim_width(index));
    left       = 34'(wanted_sq) * 34'(width_pair);
    right      = 34'(measured_sq) * 34'(units_pair);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      index       <= 5'd0;
      measured    <= 12'd0;
      wanted      <= 9'd0;
      measured_sq <= 24'd0;
      wanted_sq   <= 17'd0;
      done        <= 1'b0;
      code        <= 5'd16;
    end else begin
      done <= 1'b0;
      case (step)
        IDLE:
          if (start) begin
            measured <= delta;
            wanted   <= 9'd36 * (9'd6 + {7'd0, msel});
            index    <= 5'd0;
            step     <= SCAN;
          end

        // first code whose current reaches the target
        SCAN:
          if (have >= 17'(need)) begin
            if (index == 5'd0) begin
              code <= 5'd0;
              done <= 1'b1;
              step <= IDLE;
            end else begin
              step <= SQUARE;
            end
          end else if (index == 5'd31) begin
            code <= 5'd31;
            done <= 1'b1;
            step <= IDLE;
          end else begin
            index <= index + 5'd1;
          end

        SQUARE: begin
          measured_sq <= 24'(measured) * 24'(measured);
          wanted_sq   <= 17'(wanted) * 17'(wanted);
          step        <= PICK;
        end

        // the code below wins when the target lies at or under the geometric mean of the two
        PICK: begin
          code <= (left <= right) ? lower : index;
          done <= 1'b1;
          step <= IDLE;
        end

        default: step <= IDLE;
      endcase
    end
  end

endmodule
