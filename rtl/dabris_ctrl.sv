`timescale 1ps / 1ps

// The controller has two clock domains, both driven by the tester: sclk
// (shift register and edge counter) and sload (mode register). Neither
// clock runs free, so no synchroniser can be clocked. The tester protocol
// keeps sclk quiet while sload rises and the other way round, so every
// crossing samples settled data. rst_n must also rise while both are low.

module dabris_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sload,
    output logic       lnta_off,
    output logic       pre_off,
    output logic       test,
    output logic       lo_off,
    output logic       lo_rst_n,
    output logic [1:0] atest_sel
);

    // Every output is 0 in linear mode with the divider held in reset, so a
    // controller that has not yet been reset leaves the receiver working.

    localparam logic [3:0] WORD_EDGES = 4'd8;
    localparam logic [3:0] EDGES_OVER = 4'd9;

    // sclk domain
    // The spare bits 7:6 are shifted through and dropped.
    logic [5:0] shift;
    logic [3:0] edges;
    logic       shift_epoch;

    // sload domain
    logic       load_epoch;

    // The epoch bits tell the sclk domain that a load happened since its
    // last edge. The first edge after a load restarts the count at one, so
    // the counter never needs a clear from the sload domain. A load sets its
    // epoch unlike the sclk side's rather than toggling it, because a second
    // load with no edge between would toggle the two back into agreement.
    wire new_word = shift_epoch != load_epoch;

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift       <= 6'd0;
            edges       <= 4'd0;
            shift_epoch <= 1'b0;
        end else begin
            shift       <= {shift[4:0], sdi};
            shift_epoch <= load_epoch;
            if (new_word)
                edges <= 4'd1;
            else if (edges != EDGES_OVER)
                edges <= edges + 4'd1;
        end
    end

    // A load with no edge since the previous one still sees the old count,
    // so the epochs must agree as well.
    wire word_complete = !new_word && edges == WORD_EDGES;

    // mode register
    // Each output has its own flop with the test override decoded ahead
    // of it, so an output never glitches when several bits change at once.
    always_ff @(posedge sload or negedge rst_n) begin
        if (!rst_n) begin
            load_epoch <= 1'b0;
            lnta_off   <= 1'b0;
            pre_off    <= 1'b0;
            test       <= 1'b0;
            lo_off     <= 1'b0;
            lo_rst_n   <= 1'b1;
            atest_sel  <= 2'b00;
        end else begin
            load_epoch <= !shift_epoch;
            if (word_complete) begin
                lnta_off  <= !shift[0] || shift[2];
                pre_off   <= !shift[1];
                test      <= shift[2];
                lo_off    <= !shift[3] || shift[2];
                lo_rst_n  <= shift[3] && !shift[2];
                atest_sel <= shift[5:4];
            end
        end
    end

endmodule

`ifdef DABRIS_COSIM

// Top level for the ngspice cosimulation only. The shim forces the inputs
// to zero before the always blocks arm, so a reset held from time zero
// would give no falling edge. The 1 ps delay makes that edge appear.
module dabris_ctrl_cosim (
    input  wire       rst_n,
    input  wire       sclk,
    input  wire       sdi,
    input  wire       sload,
    output wire       lnta_off,
    output wire       pre_off,
    output wire       test,
    output wire       lo_off,
    output wire       lo_rst_n,
    output wire [1:0] atest_sel
);

    wire #1 rst_n_late = rst_n;

    dabris_ctrl core (
        .rst_n     (rst_n_late),
        .sclk      (sclk),
        .sdi       (sdi),
        .sload     (sload),
        .lnta_off  (lnta_off),
        .pre_off   (pre_off),
        .test      (test),
        .lo_off    (lo_off),
        .lo_rst_n  (lo_rst_n),
        .atest_sel (atest_sel)
    );

endmodule

`endif
