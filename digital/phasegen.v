// Phase generator of floz_azcomp, the Verilog form of benches/phasegen.sp.
// A two-bit Johnson counter on the 160 MHz master clock steps through the four 6.25 ns slots of each
// 40 MHz period, and delays of one gate and of the three least pin gaps of the port table order the
// phases. The capture flip-flop samples OUTP at the slot-1 edge of the next period, while the SR latch
// still holds the decision.
`timescale 1ps / 1ps

module phasegen #(
    // least gaps at the pins, in ps (port table of doc/design.rst)
    parameter integer GAP_ORDER = 500,  // PHI_AZ falls, PHI_AZD falls
    parameter integer GAP_SMP = 1000,   // PHI_AZD falls, PHI_SMP rises
    parameter integer GAP_AZ = 1000,    // PHI_SMP falls, PHI_AZ rises
    parameter integer GATE = 100
) (
    // benches/phasegen_cosim.sp connects these in this order
    input wire clock,
    input wire outp,
    output reg phi_az,
    output reg phi_azd,
    output reg phi_smp,
    output reg strobe,
    output reg captured
);
    // Flip-flops switch one gate and 1 ps after the clock, as the d_dff of benches/phasegen.sp.
    localparam integer CLOCK_TO_OUTPUT = GATE + 1;

    // (a, b) is 00, 10, 11, 01 in slots 0 to 3
    reg a;
    reg b;
    reg b_n_late;
    reg smp_late_n;
    reg az_late;
    reg azd_late_n;

    // the states of slot 0, in auto-zero
    initial begin
        a = 1'b0;
        b = 1'b0;
        b_n_late = 1'b1;
        smp_late_n = 1'b1;
        az_late = 1'b1;
        azd_late_n = 1'b0;
        phi_az = 1'b1;
        phi_azd = 1'b1;
        phi_smp = 1'b0;
        strobe = 1'b0;
        captured = 1'b0;
    end

    // Johnson counter
    always @(posedge clock) begin
        a <= #(CLOCK_TO_OUTPUT) ~b;
        b <= #(CLOCK_TO_OUTPUT) a;
    end

    // PHI_AZ falls one gate after B rises, and rises GAP_AZ after PHI_SMP has fallen
    always @(b) b_n_late <= #(GATE) ~b;
    always @(phi_smp) smp_late_n <= #(GAP_AZ - GATE) ~phi_smp;
    always @(b_n_late or smp_late_n) phi_az <= #(GATE) b_n_late & smp_late_n;

    // PHI_AZD rises with PHI_AZ and falls GAP_ORDER after it
    always @(phi_az) az_late <= #(GAP_ORDER - GATE) phi_az;
    always @(phi_az or az_late) phi_azd <= #(GATE) phi_az | az_late;

    // PHI_SMP rises GAP_SMP after PHI_AZD has fallen, and falls one gate after B
    always @(phi_azd) azd_late_n <= #(GAP_SMP - GATE) ~phi_azd;
    always @(b or azd_late_n) phi_smp <= #(GATE) b & azd_late_n;

    // STROBE in slot 3
    always @(a or b) strobe <= #(GATE) b & ~a;

    // capture at the slot-1 edge of the next period, when A rises
    always @(posedge a) captured <= #(CLOCK_TO_OUTPUT) outp;
endmodule
