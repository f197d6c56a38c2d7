module calibration (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bitstream,
  output logic [5:0] trim,
  output logic       cal,
  output logic       done
);

  localparam logic [12:0] START_CLOCKS = 13'd64;
  localparam logic [12:0] SETTLE_CLOCKS = 13'd16;
  localparam logic [12:0] COUNT_LAST = 13'd8191;
  localparam logic [13:0] KEEP_LIMIT = 14'd4098;

  typedef enum logic [1:0] {START, SETTLE, COUNT, FINISHED} state_t;

  state_t      state;
  logic [1:0]  release_stages;
  logic        reset_n;
  logic [12:0] timer;
  logic [13:0] ones;
  logic [13:0] total;
  logic [2:0]  step;

  // reset synchroniser
  // Reset takes hold at once and is released two rising edges after rst_n,
  // so no register leaves reset on an edge that races rst_n.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_stages <= 2'b00;
    else release_stages <= {release_stages[0], 1'b1};

  assign reset_n = release_stages[1];

  assign total = ones + {13'd0, bitstream};

  // binary search of the trim code
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      timer <= '0;
      ones <= '0;
      step <= 3'd5;
      trim <= 6'b100000;
      cal <= 1'b1;
      done <= 1'b0;
    end else begin
      case (state)
        START:
          if (timer == START_CLOCKS - 1) begin
            timer <= '0;
            state <= SETTLE;
          end else begin
            timer <= timer + 1'b1;
          end

        SETTLE:
          if (timer == SETTLE_CLOCKS - 1) begin
            timer <= '0;
            ones <= '0;
            state <= COUNT;
          end else begin
            timer <= timer + 1'b1;
          end

        COUNT: begin
          ones <= total;
          timer <= timer + 1'b1;
          if (timer == COUNT_LAST) begin
            timer <= '0;
            if (total > KEEP_LIMIT) trim[step] <= 1'b0;
            if (step == 3'd0) begin
              cal <= 1'b0;
              done <= 1'b1;
              state <= FINISHED;
            end else begin
              trim[step - 1'b1] <= 1'b1;
              step <= step - 1'b1;
              state <= SETTLE;
            end
          end
        end

        default: ;
      endcase
    end

endmodule
