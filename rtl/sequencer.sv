// Pocalm wake sequencer

`timescale 1ns / 1ns

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic ready_p,
    input  logic ready_n,
    input  logic asleep,
    output logic bias_en,
    output logic floor_en,
    output logic handover,
    output logic unclamp,
    output logic unmute,
    output logic ready
);

  // Wake timing in 10 us clocks
  localparam int unsigned FLOOR_DELAY    = 2;    // 20 us
  localparam int unsigned READY_FILTER   = 2;    // 20 us
  localparam int unsigned HANDOVER_TIME  = 16;   // 160 us
  localparam int unsigned CLAMP_RELEASE  = 5;    // 50 us
  localparam int unsigned FADE           = 30;   // 300 us
  localparam int unsigned READY_TIMEOUT  = 200;  // 2 ms from floor_en
  localparam int unsigned COUNT_WIDTH    = $clog2(READY_TIMEOUT);
  localparam int unsigned FILTER_WIDTH   = $clog2(READY_FILTER);

  typedef enum logic [2:0] {
    OFF,
    BIAS,
    FLOOR,
    HANDOVER,
    UNCLAMP,
    UNMUTE,
    AWAKE,
    TIMEOUT
  } state_t;

  state_t                   state;
  logic [COUNT_WIDTH-1:0]   count;
  logic [FILTER_WIDTH-1:0]  ready_count;
  logic                     enable_meta, enable_sync;
  logic                     asleep_meta, asleep_sync;
  logic                     ready_p_meta, ready_p_sync;
  logic                     ready_n_meta, ready_n_sync;
  logic                     loops_ready;

  // EN low clears every flop without a clock, so a stopped clock can never
  // hold the driver awake. Release is clocked through enable_sync.
  logic release_n;
  assign release_n = rst_n & en;

  // Synchronise enable release
  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // Synchronise the analog flags
  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) begin
      asleep_meta  <= 1'b0;
      asleep_sync  <= 1'b0;
      ready_p_meta <= 1'b0;
      ready_p_sync <= 1'b0;
      ready_n_meta <= 1'b0;
      ready_n_sync <= 1'b0;
    end else begin
      asleep_meta  <= asleep;
      asleep_sync  <= asleep_meta;
      ready_p_meta <= ready_p;
      ready_p_sync <= ready_p_meta;
      ready_n_meta <= ready_n;
      ready_n_sync <= ready_n_meta;
    end
  end

  assign loops_ready = ready_p_sync & ready_n_sync;

  // Step through the wake
  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) begin
      state       <= OFF;
      count       <= '0;
      ready_count <= '0;
      bias_en     <= 1'b0;
      floor_en    <= 1'b0;
      handover    <= 1'b0;
      unclamp     <= 1'b0;
      unmute      <= 1'b0;
      ready       <= 1'b0;
    end else begin
      count <= count + 1'b1;

      case (state)
        // EN back high during an analog power-down waits here for ASLEEP, so a
        // new wake never starts on half-released bias and floor references.
        OFF: begin
          count <= '0;
          if (enable_sync && asleep_sync) begin
            bias_en <= 1'b1;
            state   <= BIAS;
          end
        end

        BIAS: begin
          if (count == COUNT_WIDTH'(FLOOR_DELAY - 1)) begin
            floor_en <= 1'b1;
            count    <= '0;
            state    <= FLOOR;
          end
        end

        // Both flags must hold for the whole filter, and the filter has to
        // finish inside the timeout, which is counted from floor_en.
        FLOOR: begin
          ready_count <= loops_ready ? ready_count + 1'b1 : '0;
          if (loops_ready && ready_count == FILTER_WIDTH'(READY_FILTER - 1)) begin
            handover <= 1'b1;
            count    <= '0;
            state    <= HANDOVER;
          end else if (count == COUNT_WIDTH'(READY_TIMEOUT - 1)) begin
            state <= TIMEOUT;
          end
        end

        // The gate holds fade in the analog core while the clamp is at low gain.
        HANDOVER: begin
          if (count == COUNT_WIDTH'(HANDOVER_TIME - 1)) begin
            unclamp <= 1'b1;
            count   <= '0;
            state   <= UNCLAMP;
          end
        end

        UNCLAMP: begin
          if (count == COUNT_WIDTH'(CLAMP_RELEASE - 1)) begin
            unmute <= 1'b1;
            count  <= '0;
            state  <= UNMUTE;
          end
        end

        UNMUTE: begin
          if (count == COUNT_WIDTH'(FADE - 1)) begin
            ready <= 1'b1;
            state <= AWAKE;
          end
        end

        AWAKE, TIMEOUT: count <= '0;
      endcase
    end
  end

endmodule
