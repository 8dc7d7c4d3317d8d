// =============================================================================
// sequencer.v : enable and soft-start sequencer, DVDD domain
// =============================================================================
// rst_n is asserted asynchronously and released without a synchroniser. On
// the first edge after the release every flop except the first stage of each
// synchroniser loads its reset value again, so a release close to an edge
// cannot start the sequence early.

module sequencer (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire       vinok,
    output reg        pd,
    output reg  [3:0] ss
);

// 16 cycles in BIAS and in each step of RAMP
localparam LAST = 4'd15;

// -----------------------------------------------------------------------------
// Synchronisers
// -----------------------------------------------------------------------------

reg [1:0] en_sync;
reg [1:0] vinok_sync;

always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
        en_sync    <= 2'b00;
        vinok_sync <= 2'b00;
    end else begin
        en_sync    <= {en_sync[0], en};
        vinok_sync <= {vinok_sync[0], vinok};
    end

wire run = en_sync[1] & vinok_sync[1];

// -----------------------------------------------------------------------------
// States
// -----------------------------------------------------------------------------
// The output flops hold the state. OFF is PD high, BIAS is PD low with SS at
// 0000, and RAMP and ON are told apart by SS.

reg [3:0] count;

wire off = pd;
wire on  = ss[3];

always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
        pd    <= 1'b1;
        ss    <= 4'b0000;
        count <= 4'd0;
    end else if (!run) begin
        pd    <= 1'b1;
        ss    <= 4'b0000;
        count <= 4'd0;
    end else if (off) begin
        // PD is released only after run is seen on two edges in a row, so a
        // pulse that one edge catches never starts the bias.
        if (count[0]) begin
            pd    <= 1'b0;
            count <= 4'd0;
        end else
            count <= 4'd1;
    end else if (!on) begin
        count <= count + 4'd1;
        if (count == LAST)
            ss <= {ss[2:0], 1'b1};
    end

endmodule
