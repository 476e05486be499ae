// Stand-alone bench of digital/phasegen.v under Icarus Verilog (iverilog -g2012, vvp).
// It drives the 160 MHz master clock and a decision on OUTP that alternates each period, and checks
// from the Verilog alone that each phase edge lies in its slot and repeats each period, that each gap
// keeps its least value of the port table, that the edges come in order, and that the capture edge
// takes the decision after the delay row's 6 ns and before the next STROBE. It prints one line for
// each failed check and the pass count, and stops with $fatal when any check fails.
`timescale 1ps / 1ps

module tb_phasegen;
    localparam integer SLOT = 6250;
    localparam integer PERIOD = 4 * SLOT;
    localparam integer PERIODS = 7;

    // least gaps of the port table, in ps
    localparam integer LEAST_ORDER = 500;
    localparam integer LEAST_SMP = 1000;
    localparam integer LEAST_AZ = 1000;
    localparam integer LEAST_STROBE = 4500;

    // decision ready 6 ns after STROBE (the delay row)
    localparam integer DECISION = 6000;

    reg clock;
    reg outp;
    wire phi_az, phi_azd, phi_smp, strobe, captured;

    phasegen dut (
        .clock(clock),
        .outp(outp),
        .phi_az(phi_az),
        .phi_azd(phi_azd),
        .phi_smp(phi_smp),
        .strobe(strobe),
        .captured(captured)
    );

    // edge times and counts, by the period in which the edge falls
    integer az_rise[0:PERIODS-1], az_fall[0:PERIODS-1];
    integer azd_rise[0:PERIODS-1], azd_fall[0:PERIODS-1];
    integer smp_rise[0:PERIODS-1], smp_fall[0:PERIODS-1];
    integer strobe_rise[0:PERIODS-1], strobe_fall[0:PERIODS-1];
    integer capture_time[0:PERIODS-1], capture_value[0:PERIODS-1];
    integer edges[0:PERIODS-1];
    integer captures[0:PERIODS-1];
    integer passed, failed, k, j, n;

    function integer period_of(input integer t);
        period_of = t / PERIOD;
    endfunction

    function integer slot_of(input integer t);
        slot_of = (t % PERIOD) / SLOT;
    endfunction

    task tally(input ok);
        if (ok)
            passed = passed + 1;
        else
            failed = failed + 1;
    endtask

    task check_count(input [8*48-1:0] name, input integer k, input integer count,
                     input integer expected);
        if (count != expected)
            $display("FAIL %0s in period %0d: %0d, not %0d", name, k, count, expected);
        tally(count == expected);
    endtask

    task check_period(input [8*48-1:0] name, input integer k, input integer t, input integer last);
        if (t - last != PERIOD)
            $display("FAIL %0s in period %0d: %0d ps after the last, not %0d ps", name, k, t - last,
                     PERIOD);
        tally(t - last == PERIOD);
    endtask

    task check_gap(input [8*48-1:0] name, input integer k, input integer first,
                   input integer second, input integer least);
        if (second - first < least)
            $display("FAIL %0s in period %0d: %0d ps is below its least value of %0d ps",
                     name, k, second - first, least);
        tally(second - first >= least);
    endtask

    // earlier before later, or at the same time where strict is 0
    task check_order(input [8*48-1:0] name, input integer k, input integer earlier,
                     input integer later, input strict);
        if (!(earlier < later || !strict && earlier == later))
            $display("FAIL %0s in period %0d: at %0d ps against %0d ps", name, k, earlier, later);
        tally(earlier < later || !strict && earlier == later);
    endtask

    task check_slot(input [8*48-1:0] name, input integer k, input integer t, input integer slot);
        if (!(t >= 0 && period_of(t) == k && slot_of(t) == slot))
            $display("FAIL %0s in period %0d: at %0d ps, not in slot %0d", name, k, t, slot);
        tally(t >= 0 && period_of(t) == k && slot_of(t) == slot);
    endtask

    // master clock, rising at the start of every slot from slot 1 on, as in benches/phasegen.sp
    initial begin
        clock = 1'b0;
        #(SLOT);
        forever begin
            clock = 1'b1;
            #(SLOT / 2);
            clock = 1'b0;
            #(SLOT / 2);
        end
    end

    // OUTP: 1 in even periods and 0 in odd ones, from 6 ns after STROBE rises
    initial begin
        outp = 1'b0;
        for (j = 0; j < PERIODS - 1; j = j + 1) begin
            #(j * PERIOD + 3 * SLOT + DECISION - $time);
            outp = (j % 2 == 0);
        end
    end

    initial begin
        for (n = 0; n < PERIODS; n = n + 1) begin
            az_rise[n] = -1; az_fall[n] = -1; azd_rise[n] = -1; azd_fall[n] = -1;
            smp_rise[n] = -1; smp_fall[n] = -1; strobe_rise[n] = -1; strobe_fall[n] = -1;
            capture_time[n] = -1; capture_value[n] = -1; edges[n] = 0; captures[n] = 0;
        end
    end

    always @(posedge phi_az) begin az_rise[period_of($time)] = $time; edges[period_of($time)]++; end
    always @(negedge phi_az) begin az_fall[period_of($time)] = $time; edges[period_of($time)]++; end
    always @(posedge phi_azd) begin azd_rise[period_of($time)] = $time; edges[period_of($time)]++; end
    always @(negedge phi_azd) begin azd_fall[period_of($time)] = $time; edges[period_of($time)]++; end
    always @(posedge phi_smp) begin smp_rise[period_of($time)] = $time; edges[period_of($time)]++; end
    always @(negedge phi_smp) begin smp_fall[period_of($time)] = $time; edges[period_of($time)]++; end
    always @(posedge strobe) begin strobe_rise[period_of($time)] = $time; edges[period_of($time)]++; end
    always @(negedge strobe) begin strobe_fall[period_of($time)] = $time; edges[period_of($time)]++; end
    always @(captured) begin
        capture_time[period_of($time)] = $time;
        capture_value[period_of($time)] = captured;
        captures[period_of($time)]++;
    end

    initial begin
        passed = 0;
        failed = 0;
        #(PERIODS * PERIOD);

        // Period 0 starts from the initial states and the last period has no end, so the checks
        // take the compare of periods 1 to PERIODS - 2 and the auto-zero that follows each.
        for (k = 1; k < PERIODS - 1; k = k + 1) begin
            // eight pin edges a period, none twice
            check_count("pin edges", k, edges[k], 8);

            // slot times
            check_slot("PHI_AZ falls", k, az_fall[k], 2);
            check_slot("PHI_AZD falls", k, azd_fall[k], 2);
            check_slot("PHI_SMP rises", k, smp_rise[k], 2);
            check_slot("STROBE rises", k, strobe_rise[k], 3);
            check_slot("PHI_SMP falls", k + 1, smp_fall[k + 1], 0);
            check_slot("STROBE falls", k + 1, strobe_fall[k + 1], 0);
            check_slot("PHI_AZ rises", k + 1, az_rise[k + 1], 0);
            check_slot("PHI_AZD rises", k + 1, azd_rise[k + 1], 0);
            check_period("PHI_AZ falls", k, az_fall[k], az_fall[k - 1]);
            check_period("PHI_AZD falls", k, azd_fall[k], azd_fall[k - 1]);
            check_period("PHI_SMP rises", k, smp_rise[k], smp_rise[k - 1]);
            check_period("STROBE rises", k, strobe_rise[k], strobe_rise[k - 1]);
            check_period("PHI_SMP falls", k + 1, smp_fall[k + 1], smp_fall[k]);
            check_period("STROBE falls", k + 1, strobe_fall[k + 1], strobe_fall[k]);
            check_period("PHI_AZ rises", k + 1, az_rise[k + 1], az_rise[k]);
            check_period("PHI_AZD rises", k + 1, azd_rise[k + 1], azd_rise[k]);

            // least gaps at the pins
            check_gap("gap_order, PHI_AZ to PHI_AZD falling", k, az_fall[k], azd_fall[k], LEAST_ORDER);
            check_gap("gap_smp, PHI_AZD falling to PHI_SMP", k, azd_fall[k], smp_rise[k], LEAST_SMP);
            check_gap("gap_az, PHI_SMP falling to PHI_AZ", k, smp_fall[k + 1], az_rise[k + 1], LEAST_AZ);
            check_gap("gap_az, PHI_SMP falling to PHI_AZD", k, smp_fall[k + 1], azd_rise[k + 1],
                      LEAST_AZ);
            check_gap("STROBE after PHI_SMP", k, smp_rise[k], strobe_rise[k], LEAST_STROBE);

            // edge order
            check_order("STROBE rises before it falls", k, strobe_rise[k], strobe_fall[k + 1], 1);
            check_order("STROBE falls no later than PHI_SMP", k, strobe_fall[k + 1], smp_fall[k + 1], 0);
            check_order("PHI_AZ rises before PHI_AZD", k, az_rise[k + 1], azd_rise[k + 1], 1);

            // capture at the slot-1 edge of the next period, after the decision, before the next STROBE
            check_count("capture edges", k + 1, captures[k + 1], 1);
            check_slot("capture", k + 1, capture_time[k + 1], 1);
            check_order("decision before the capture", k, strobe_rise[k] + DECISION, capture_time[k + 1], 1);
            check_order("capture before the next STROBE", k, capture_time[k + 1], strobe_rise[k + 1], 1);
            check_order("STROBE falls before the capture", k, strobe_fall[k + 1], capture_time[k + 1], 1);
            check_count("captured decision", k, capture_value[k + 1], k % 2 == 0);
        end

        $display("tb_phasegen: %0d passed, %0d failed", passed, failed);
        if (failed != 0 || passed == 0)
            $fatal(1, "tb_phasegen: %0d of %0d checks failed", failed, passed + failed);
        $finish;
    end
endmodule
