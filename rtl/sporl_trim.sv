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

  // The design point (47 uA at code 16, Kvco 800 MHz/V at N = 32, a count difference of 153.6)
  // gives (20 + m) / width = 192 M / (7 delta) for Icp * Kvco / N held constant.
  typedef enum logic [1:0] {IDLE, SCAN, SQUARE, PICK} step_t;

  step_t       step;
  logic [4:0]  index;
  logic [14:0] measured;  // 7 delta
  logic [10:0] wanted;    // 192 M
  logic [29:0] measured_sq;
  logic [21:0] wanted_sq;

  logic [19:0] have;
  logic [15:0] need;
  logic [4:0]  lower;
  logic [9:0]  units_pair;
  logic [9:0]  width_pair;
  logic [39:0] left;
  logic [39:0] right;

  always_comb begin
    have       = 20'(measured) * 20'(trim_units(index));
    need       = 16'(wanted) * 16'(trim_width(index));
    lower      = index - 5'd1;
    units_pair = 10'(trim_units(lower)) * 10'(trim_units(index));
    width_pair = 10'(trim_width(lower)) * 10'(trim_width(index));
    left       = 40'(wanted_sq) * 40'(width_pair);
    right      = 40'(measured_sq) * 40'(units_pair);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      index       <= 5'd0;
      measured    <= 15'd0;
      wanted      <= 11'd0;
      measured_sq <= 30'd0;
      wanted_sq   <= 22'd0;
      done        <= 1'b0;
      code        <= 5'd16;
    end else begin
      done <= 1'b0;
      case (step)
        IDLE:
          if (start) begin
            measured <= 15'(delta) * 15'd7;
            wanted   <= 11'd192 * (11'd6 + {9'd0, msel});
            index    <= 5'd0;
            step     <= SCAN;
          end

        // first code whose current reaches the target
        SCAN:
          if (have >= 20'(need)) begin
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
          measured_sq <= 30'(measured) * 30'(measured);
          wanted_sq   <= 22'(wanted) * 22'(wanted);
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
