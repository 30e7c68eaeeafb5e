module pa_ctrl #(
    parameter int unsigned WAKE_CYCLES = 2,
    parameter logic [2:0]  TRIM_RESET  = 3'd0,
    parameter logic [2:0]  TON_RESET   = 3'd0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_en,
    input  logic [5:0] trim_wdata,
    input  logic       trim_we,
    output logic       pa_en,
    output logic [2:0] trim,
    output logic [2:0] ton,
    output logic       ready
);

    localparam int unsigned COUNT_BITS = $clog2(WAKE_CYCLES + 1);

    logic                  reset_meta;
    logic                  reset_sync_n;
    logic [5:0]            trim_pending;
    logic [COUNT_BITS-1:0] count;

    // reset synchroniser
    // rst_n may come from a power-on reset with no relation to clk, so it is asserted at once and
    // released on a clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // trim register
    // A write while the amplifier runs is held, and reaches the outputs only once pa_en is low and no
    // request is pending, so neither the shunt nor the on-time changes under a packet or at the edge
    // that enables it.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            trim_pending <= {TON_RESET, TRIM_RESET};
            trim         <= TRIM_RESET;
            ton          <= TON_RESET;
        end else begin
            if (trim_we)
                trim_pending <= trim_wdata;
            if (!pa_en && !tx_en)
                {ton, trim} <= trim_pending;
        end
    end

    // wake-up sequencer
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            pa_en <= 1'b0;
            count <= '0;
            ready <= 1'b0;
        end else begin
            pa_en <= tx_en;
            if (!tx_en) begin
                count <= '0;
                ready <= 1'b0;
            end else if (pa_en && !ready) begin
                if (count == COUNT_BITS'(WAKE_CYCLES - 1))
                    ready <= 1'b1;
                else
                    count <= count + 1'b1;
            end
        end
    end

endmodule
