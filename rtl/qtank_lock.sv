// Centre lock of the Q-enhanced tank by counting the divided replica oscillator.
module qtank_lock #(
  parameter int WINDOW = 1024,  // reference cycles in one count window
  parameter int SETTLE = 16     // reference cycles between a code change and its window
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        request,
  input  logic        replica_div,
  input  logic [15:0] target_count,
  output logic [2:0]  coarse,
  output logic [5:0]  fine,
  output logic        locked,
  output logic        searching
);

  localparam int TIMER_WIDTH = $clog2(WINDOW + SETTLE);

  localparam logic [2:0] COARSE_MID = 3'd4;
  localparam logic [5:0] FINE_MID = 6'd32;

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    COUNTING,
    READING
  } state_t;

  typedef enum logic [1:0] {
    COARSE_SEARCH,
    COARSE_PICK,
    FINE_SEARCH,
    FINE_PICK
  } phase_t;

  state_t                 state;
  phase_t                 phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             bit_index;
  logic                   enable;
  logic                   request_last;
  logic [15:0]            target;
  logic [5:0]             last_candidate;
  logic [5:0]             best_code;
  logic [15:0]            best_distance;
  logic                   done;
  logic [15:0]            measured;

  // COUNT
  replica_counter counter (
    .clk        (clk),
    .rst        (rst),
    .replica_div(replica_div),
    .enable     (enable),
    .done       (done),
    .count      (measured)
  );

  // DECISION
  logic        start;
  logic        above;
  logic [15:0] distance;
  logic        better;
  logic [2:0]  coarse_found;
  logic [5:0]  fine_found;
  logic [2:0]  coarse_lower;
  logic [2:0]  coarse_upper;
  logic [5:0]  fine_lower;
  logic [5:0]  fine_upper;

  assign start = request && !request_last;
  assign above = measured > target;
  assign distance = above ? measured - target : target - measured;
  assign better = distance < best_distance;

  // last approximation step, then its neighbours saturated at the end codes
  assign coarse_found = above ? {coarse[2:1], 1'b0} : coarse;
  assign fine_found = above ? {fine[5:1], 1'b0} : fine;
  assign coarse_lower = (coarse_found == 3'd0) ? coarse_found : coarse_found - 1'b1;
  assign coarse_upper = (coarse_found == 3'd7) ? coarse_found : coarse_found + 1'b1;
  assign fine_lower = (fine_found == 6'd0) ? fine_found : fine_found - 1'b1;
  assign fine_upper = (fine_found == 6'd63) ? fine_found : fine_found + 1'b1;

  // SEARCH
  always_ff @(posedge clk) begin
    if (rst) begin
      state <= IDLE;
      phase <= COARSE_SEARCH;
      timer <= '0;
      bit_index <= '0;
      enable <= 1'b0;
      request_last <= 1'b0;
      target <= '0;
      last_candidate <= '0;
      best_code <= '0;
      best_distance <= '1;
      coarse <= COARSE_MID;
      fine <= FINE_MID;
      locked <= 1'b0;
      searching <= 1'b0;
    end else begin
      request_last <= request;

      if (start) begin
        state <= SETTLING;
        phase <= COARSE_SEARCH;
        timer <= TIMER_WIDTH'(SETTLE - 1);
        bit_index <= 3'd2;
        enable <= 1'b0;
        target <= target_count;
        coarse <= COARSE_MID;
        fine <= FINE_MID;
        locked <= 1'b0;
        searching <= 1'b1;
      end else begin
        case (state)
          SETTLING:
            if (timer == 0) begin
              state <= COUNTING;
              timer <= TIMER_WIDTH'(WINDOW - 1);
              enable <= 1'b1;
            end else begin
              timer <= timer - 1'b1;
            end

          COUNTING:
            if (timer == 0) begin
              state <= READING;
              enable <= 1'b0;
            end else begin
              timer <= timer - 1'b1;
            end

          // A replica that has stopped leaves the search waiting here until the next request, so it never locks.
          READING:
            if (done) begin
              state <= SETTLING;
              timer <= TIMER_WIDTH'(SETTLE - 1);

              // The approximations leave the highest code that counts no more than the target. The picks
              // then step up from its lower neighbour and stop at the first code that counts above the
              // target, which is kept only if it is nearer than the code below it.
              case (phase)
                COARSE_SEARCH: begin
                  if (above) coarse[bit_index[1:0]] <= 1'b0;
                  if (bit_index != 0) begin
                    coarse[bit_index[1:0] - 1'b1] <= 1'b1;
                    bit_index <= bit_index - 1'b1;
                  end else begin
                    phase <= COARSE_PICK;
                    coarse <= coarse_lower;
                    last_candidate <= {3'd0, coarse_upper};
                    best_code <= {3'd0, coarse_lower};
                    best_distance <= '1;
                  end
                end

                COARSE_PICK:
                  if (!above && coarse != last_candidate[2:0]) begin
                    best_code <= {3'd0, coarse};
                    best_distance <= distance;
                    coarse <= coarse + 1'b1;
                  end else begin
                    phase <= FINE_SEARCH;
                    if (above && !better) coarse <= best_code[2:0];
                    fine <= FINE_MID;
                    bit_index <= 3'd5;
                  end

                FINE_SEARCH: begin
                  if (above) fine[bit_index] <= 1'b0;
                  if (bit_index != 0) begin
                    fine[bit_index - 1'b1] <= 1'b1;
                    bit_index <= bit_index - 1'b1;
                  end else begin
                    phase <= FINE_PICK;
                    fine <= fine_lower;
                    last_candidate <= fine_upper;
                    best_code <= fine_lower;
                    best_distance <= '1;
                  end
                end

                FINE_PICK:
                  if (!above && fine != last_candidate) begin
                    best_code <= fine;
                    best_distance <= distance;
                    fine <= fine + 1'b1;
                  end else begin
                    state <= IDLE;
                    if (above && !better) fine <= best_code;
                    locked <= 1'b1;
                    searching <= 1'b0;
                  end
              endcase
            end

          default: ;
        endcase
      end
    end
  end

endmodule

// Counts replica_div edges while the reference domain holds enable, and hands the count back on a handshake.
module replica_counter (
  input  logic        clk,
  input  logic        rst,
  input  logic        replica_div,
  input  logic        enable,
  output logic        done,   // one cycle, count valid
  output logic [15:0] count
);

  logic        replica_rst_meta;
  logic        replica_rst;
  logic        enable_meta;
  logic        enable_sync;
  logic        enable_last;
  logic [15:0] replica_count;
  logic        busy_meta;
  logic        busy_sync;
  logic        busy_last;

  // REPLICA DOMAIN
  always_ff @(posedge replica_div) begin
    replica_rst_meta <= rst;
    replica_rst <= replica_rst_meta;
  end

  // The edge that first sees enable loads one, so the count is the number of replica edges in the window.
  always_ff @(posedge replica_div) begin
    if (replica_rst) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
      enable_last <= 1'b0;
      replica_count <= '0;
    end else begin
      enable_meta <= enable;
      enable_sync <= enable_meta;
      enable_last <= enable_sync;
      if (enable_sync && !enable_last) replica_count <= 16'd1;
      else if (enable_sync) replica_count <= replica_count + 1'b1;
    end
  end

  // REFERENCE DOMAIN
  // replica_count stops one replica edge before enable_last falls, and the capture waits for that fall to
  // pass two flops, so the bus has been still for two reference cycles when it is captured.
  always_ff @(posedge clk) begin
    if (rst) begin
      busy_meta <= 1'b0;
      busy_sync <= 1'b0;
      busy_last <= 1'b0;
      done <= 1'b0;
      count <= '0;
    end else begin
      busy_meta <= enable_last;
      busy_sync <= busy_meta;
      busy_last <= busy_sync;
      done <= busy_last && !busy_sync;
      if (busy_last && !busy_sync) count <= replica_count;
    end
  end

endmodule
