// KRIQ power-up sequencer and master offset search

module kriq_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic CMP,
    output logic PD_N,
    output logic AZ,
    output logic QEN,
    output logic KICK,
    output logic READY,
    output logic OTRIM5,
    output logic OTRIM4,
    output logic OTRIM3,
    output logic OTRIM2,
    output logic OTRIM1,
    output logic OTRIM0
);

    localparam int unsigned SEARCH_DELAY = 32;
    localparam int unsigned ZERO_CYCLES = 4;
    localparam int unsigned REGEN_CYCLES = 16;
    localparam int unsigned KICK_WIDTH = 8;
    localparam int unsigned READY_DELAY = 1536;
    localparam int unsigned TRIM_BITS = 6;
    localparam int unsigned COUNT_WIDTH = $clog2(READY_DELAY);

    typedef enum logic [2:0] {
        START,
        ZEROING,
        DECIDING,
        KICKING,
        SETTLING,
        LOCKED
    } state_t;

    logic                   clear_n;
    logic                   en_meta, en_sync;
    logic                   cmp_meta, cmp_sync;
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [2:0]             bit_index;
    logic [TRIM_BITS-1:0]   code;
    logic                   az_q, qen_q, kick_q, ready_q;

    // EN low clears every register at once, so an EN pulse shorter than a
    // clock period still restarts the sequence and the search.
    assign clear_n = RST_N & EN;

    // synchronise EN and CMP
    // The clear is released without a synchroniser. Every register but the
    // synchronisers waits for en_sync, which stays low for two edges after
    // the release.
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            en_meta  <= 1'b0;
            en_sync  <= 1'b0;
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            en_meta  <= 1'b1;
            en_sync  <= en_meta;
            cmp_meta <= CMP;
            cmp_sync <= cmp_meta;
        end
    end

    // Each bit of the search is set, the master's outputs are shorted for
    // ZERO_CYCLES, and the bit is cleared if the synchronised CMP shows MP
    // above MN REGEN_CYCLES after the short opens. The comparator shows its
    // previous decision while the outputs are shorted, so CMP is read only
    // at the end of the wait. KICK and QEN rise on the edge of the last
    // decision, and READY_DELAY is counted from there. CMP is not watched
    // while the loop settles: a loop that settles into a small limit cycle
    // flips it for good, and READY must still come.
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            state     <= START;
            count     <= '0;
            bit_index <= 3'(TRIM_BITS - 1);
            code      <= '0;
            az_q      <= 1'b0;
            qen_q     <= 1'b0;
            kick_q    <= 1'b0;
            ready_q   <= 1'b0;
        end else if (en_sync) begin
            case (state)
                START: begin
                    if (count == COUNT_WIDTH'(SEARCH_DELAY - 1)) begin
                        count           <= '0;
                        code[bit_index] <= 1'b1;
                        az_q            <= 1'b1;
                        state           <= ZEROING;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                ZEROING: begin
                    if (count == COUNT_WIDTH'(ZERO_CYCLES - 1)) begin
                        count <= '0;
                        az_q  <= 1'b0;
                        state <= DECIDING;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DECIDING: begin
                    if (count == COUNT_WIDTH'(REGEN_CYCLES - 1)) begin
                        count <= '0;
                        if (cmp_sync) code[bit_index] <= 1'b0;
                        if (bit_index == '0) begin
                            kick_q <= 1'b1;
                            qen_q  <= 1'b1;
                            state  <= KICKING;
                        end else begin
                            bit_index           <= bit_index - 1'b1;
                            code[bit_index - 1] <= 1'b1;
                            az_q                <= 1'b1;
                            state               <= ZEROING;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                KICKING: begin
                    count <= count + 1'b1;
                    if (count == COUNT_WIDTH'(KICK_WIDTH - 1)) begin
                        kick_q <= 1'b0;
                        state  <= SETTLING;
                    end
                end

                SETTLING: begin
                    if (count == COUNT_WIDTH'(READY_DELAY - 1)) begin
                        ready_q <= 1'b1;
                        state   <= LOCKED;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // EN gates every output directly, so the analog part powers down without
    // waiting for a clock edge
    assign PD_N  = EN & RST_N;
    assign AZ    = EN & az_q;
    assign QEN   = EN & qen_q;
    assign KICK  = EN & kick_q;
    assign READY = EN & ready_q;
    assign {OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0} = code;

endmodule
