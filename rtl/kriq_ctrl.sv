// KRIQ power-up sequencer

module kriq_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic CMP,
    output logic PD_N,
    output logic KICK,
    output logic READY
);

    localparam int unsigned KICK_DELAY = 32;
    localparam int unsigned KICK_WIDTH = 8;
    localparam int unsigned READY_DELAY = 1536;
    localparam int unsigned COUNT_WIDTH = $clog2(READY_DELAY);

    logic                   en_meta, en_sync;
    logic                   cmp_meta, cmp_sync, cmp_last;
    logic [COUNT_WIDTH-1:0] count;
    logic                   kick_q, settle_q, ready_q;
    logic                   waiting, cmp_flip;

    // synchronise EN and CMP
    // RST_N is released without a synchroniser. This is safe because every
    // other register is held by en_sync, which stays low for two edges after
    // the release.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            en_meta  <= 1'b0;
            en_sync  <= 1'b0;
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            cmp_last <= 1'b0;
        end else begin
            en_meta  <= EN;
            en_sync  <= en_meta;
            cmp_meta <= CMP;
            cmp_sync <= cmp_meta;
            cmp_last <= cmp_sync;
        end
    end

    assign waiting  = !kick_q && !settle_q && !ready_q;
    assign cmp_flip = cmp_sync != cmp_last;

    // The counter is cleared at KICK rise, so READY_DELAY is counted from
    // there and a CMP flip restarts it by clearing the counter again.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            count    <= '0;
            kick_q   <= 1'b0;
            settle_q <= 1'b0;
            ready_q  <= 1'b0;
        end else if (!en_sync) begin
            count    <= '0;
            kick_q   <= 1'b0;
            settle_q <= 1'b0;
            ready_q  <= 1'b0;
        end else if (waiting) begin
            if (count == COUNT_WIDTH'(KICK_DELAY - 1)) begin
                count  <= '0;
                kick_q <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end else if (kick_q) begin
            count <= count + 1'b1;
            if (count == COUNT_WIDTH'(KICK_WIDTH - 1)) begin
                kick_q   <= 1'b0;
                settle_q <= 1'b1;
            end
        end else if (settle_q) begin
            if (cmp_flip) begin
                count <= '0;
            end else if (count == COUNT_WIDTH'(READY_DELAY - 1)) begin
                settle_q <= 1'b0;
                ready_q  <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // EN gates every output directly, so the analog part powers down without
    // waiting for a clock edge
    assign PD_N  = EN & RST_N;
    assign KICK  = EN & kick_q;
    assign READY = EN & ready_q;

endmodule
