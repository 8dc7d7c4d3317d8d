// =============================================================================
// sequencer_tb.v : Icarus testbench of the sequencer
// =============================================================================
// Inputs change and outputs are checked on falling clock edges. The edge
// count n starts at 0 on the falling edge where the last of EN and VINOK
// rises, so edge n is the n-th rising edge after that.

module sequencer_tb;

localparam PERIOD   = 100;

// rising edges after the start
localparam PD_FALL  = 4;
localparam STEP     = 16;
localparam SS0_RISE = PD_FALL + STEP;
localparam ON_EDGE  = PD_FALL + 4 * STEP;

// rising edges from a falling input to OFF
localparam LATENCY  = 3;

localparam OFF      = 5'b1_0000;
localparam SHOWN    = 4;

reg        clk   = 1'b0;
reg        rst_n = 1'b1;
reg        en    = 1'b0;
reg        vinok = 1'b0;
wire       pd;
wire [3:0] ss;

sequencer dut (.clk(clk), .rst_n(rst_n), .en(en), .vinok(vinok), .pd(pd), .ss(ss));

always #(PERIOD / 2) clk = ~clk;

integer          n      = 0;
integer          checks = 0;
integer          errors = 0;
integer          shown  = 0;
reg [8 * 48 : 1] trial  = "power-up";

// -----------------------------------------------------------------------------
// Reporting
// -----------------------------------------------------------------------------

// at most SHOWN errors printed for each trial
always @(trial)
    shown = 0;

task fail(input [8 * 64 : 1] message);
    begin
        errors = errors + 1;
        shown  = shown + 1;
        if (shown <= SHOWN)
            $display("ERROR: %0s, edge %0d: %0s", trial, n, message);
    end
endtask

task check(input [4:0] want);
    begin
        checks = checks + 1;
        if ({pd, ss} !== want) begin
            errors = errors + 1;
            shown  = shown + 1;
            if (shown <= SHOWN)
                $display("ERROR: %0s, edge %0d: pd %b ss %b, expected pd %b ss %b",
                         trial, n, pd, ss, want[4], want[3:0]);
        end
    end
endtask

// -----------------------------------------------------------------------------
// Schedule
// -----------------------------------------------------------------------------

function [4:0] expected(input integer edge_count);
    if (edge_count < PD_FALL)
        expected = OFF;
    else if (edge_count < SS0_RISE)
        expected = 5'b0_0000;
    else if (edge_count < SS0_RISE + STEP)
        expected = 5'b0_0001;
    else if (edge_count < SS0_RISE + 2 * STEP)
        expected = 5'b0_0011;
    else if (edge_count < ON_EDGE)
        expected = 5'b0_0111;
    else
        expected = 5'b0_1111;
endfunction

task follow(input integer edges);
    repeat (edges) begin
        @(negedge clk);
        n = n + 1;
        check(expected(n));
    end
endtask

task stay_off(input integer edges);
    repeat (edges) begin
        @(negedge clk);
        n = n + 1;
        check(OFF);
    end
endtask

// -----------------------------------------------------------------------------
// Monitors
// -----------------------------------------------------------------------------

time      last_rise = 0;
reg [3:0] ss_last   = 4'b0000;

always @(posedge clk)
    last_rise = $time;

always @(pd or ss)
    if (rst_n === 1'b1 && $time != last_rise)
        fail("PD or SS changed between rising edges");

// SS may only add the next bit or clear
always @(ss) begin
    if (ss !== 4'b0000 && ss !== {ss_last[2:0], 1'b1})
        fail("SS skipped a step");
    ss_last = ss;
end

// -----------------------------------------------------------------------------
// Trials
// -----------------------------------------------------------------------------
// Every trial starts in OFF with both inputs low and on a falling edge, and
// leaves the sequencer in OFF with both inputs low.

localparam EN    = 0;
localparam VINOK = 1;
localparam BOTH  = 2;

task set_inputs(input integer which, input value);
    begin
        if (which != VINOK)
            en = value;
        if (which != EN)
            vinok = value;
    end
endtask

// the other input first, then which completes the pair
task start(input integer which);
    begin
        if (which != BOTH) begin
            set_inputs(VINOK - which, 1'b1);
            stay_off(5);
        end
        set_inputs(which, 1'b1);
        n = 0;
    end
endtask

task stop;
    begin
        en    = 1'b0;
        vinok = 1'b0;
        follow(LATENCY - 1);
        stay_off(8);
    end
endtask

task full_start(input integer which);
    begin
        start(which);
        follow(ON_EDGE + 12);
        stop;
    end
endtask

// falls after edge drop_edge, then rises again for a whole sequence
task drop(input integer which, input integer drop_edge);
    begin
        start(which);
        follow(drop_edge);
        set_inputs(which, 1'b0);
        follow(LATENCY - 1);
        stay_off(20);
        set_inputs(which, 1'b1);
        n = 0;
        follow(ON_EDGE + 12);
        stop;
    end
endtask

// high for a fifth of a period between two rising edges, so never sampled
task short_pulse(input integer which);
    begin
        set_inputs(VINOK - which, 1'b1);
        stay_off(5);
        #(PERIOD / 10);
        set_inputs(which, 1'b1);
        #(PERIOD / 5);
        set_inputs(which, 1'b0);
        stay_off(20);
        set_inputs(BOTH, 1'b0);
        stay_off(8);
    end
endtask

// asserted between a falling and a rising edge after edge reset_edge
task reset_in(input integer reset_edge);
    begin
        start(BOTH);
        follow(reset_edge);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check(OFF);
        stay_off(6);
        rst_n = 1'b1;
        n = 0;
        follow(ON_EDGE + 12);
        stop;
    end
endtask

// -----------------------------------------------------------------------------
// Sequence
// -----------------------------------------------------------------------------

integer drops [0:15];
integer resets [0:8];
integer which;
integer index;

initial begin
    // one-cycle pulse, OFF, BIAS, each step of RAMP at both ends, ON
    drops[0]  = 1;          drops[1]  = 2;          drops[2]  = 3;
    drops[3]  = PD_FALL;    drops[4]  = 11;         drops[5]  = SS0_RISE - 1;
    drops[6]  = SS0_RISE;   drops[7]  = 27;         drops[8]  = SS0_RISE + STEP - 1;
    drops[9]  = SS0_RISE + STEP;                    drops[10] = SS0_RISE + 2 * STEP - 1;
    drops[11] = SS0_RISE + 2 * STEP;                drops[12] = ON_EDGE - 1;
    drops[13] = ON_EDGE;    drops[14] = ON_EDGE + 1; drops[15] = ON_EDGE + 30;

    resets[0] = 2;          resets[1] = PD_FALL;    resets[2] = SS0_RISE - 1;
    resets[3] = SS0_RISE;   resets[4] = SS0_RISE + STEP;
    resets[5] = SS0_RISE + 2 * STEP;                resets[6] = ON_EDGE - 1;
    resets[7] = ON_EDGE;    resets[8] = ON_EDGE + 30;

    // reset with both inputs low, then high
    trial = "reset";
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check(OFF);
    stay_off(4);
    en    = 1'b1;
    vinok = 1'b1;
    stay_off(8);
    @(negedge clk);
    rst_n = 1'b1;
    n = 0;
    follow(ON_EDGE + 12);
    stop;

    trial = "both low after reset";
    stay_off(40);

    trial = "VINOK then EN";
    full_start(EN);
    trial = "EN then VINOK";
    full_start(VINOK);
    trial = "EN and VINOK together";
    full_start(BOTH);

    trial = "EN pulse between edges";
    short_pulse(EN);
    trial = "VINOK pulse between edges";
    short_pulse(VINOK);

    for (which = EN; which <= BOTH; which = which + 1)
        for (index = 0; index < 16; index = index + 1) begin
            $sformat(trial, "%0s falls after edge %0d",
                     which == EN ? "EN" : which == VINOK ? "VINOK" : "EN and VINOK", drops[index]);
            drop(which, drops[index]);
        end

    for (index = 0; index < 9; index = index + 1) begin
        $sformat(trial, "reset after edge %0d", resets[index]);
        reset_in(resets[index]);
    end

    $display("%0d checks, %0d errors", checks, errors);
    if (errors == 0 && checks > 1000)
        $display("PASS");
    $finish;
end

initial begin
    #(PERIOD * 100000);
    trial = "watchdog";
    shown = 0;
    fail("testbench did not finish");
    $display("%0d checks, %0d errors", checks, errors);
    $finish;
end

endmodule
