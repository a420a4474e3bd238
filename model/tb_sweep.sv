// Frequency response of the model (model/ulltia.sv) in both ranges, for model/bench.tcl and
// tests/model.test.
//
//     iverilog -g2012 -I model -o sweep.vvp -P tb_sweep.HG_ZT0=... (every parameter of ulltia) \
//         model/ulltia.sv model/tb_sweep.sv
//     vvp sweep.vvp +freqs=FILE
//
// FILE holds frequencies in Hz, one a line. For each range and each frequency, a sine of IAMP
// about the mean photocurrent drives the model; after SETTLE seconds (and at least two periods)
// OUT's component at that frequency is taken over whole periods (at least MEASURE seconds) by
// correlation with the sine and the cosine. Prints one line a point:
//     point RANGE FREQ_HZ MAG_OHM PHASE_DEG      (RANGE hg or wr; MAG = |OUT| / IAMP)
// then "done". A missing or empty FILE stops it with $fatal.
`timescale 1ps / 1fs

module tb_sweep;
    `include "tb_params.svh"
    parameter real DT      = 1e-12;
    parameter real IAMP    = 1e-6;     // A, the sine's amplitude (the model is linear)
    parameter real SETTLE  = 3e-9;     // s, before each measurement
    parameter real MEASURE = 2e-9;     // s, least span of whole periods measured

    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic range_sel = 1'b0;
    real  iph = IMEAN;
    real  out;

    ulltia #(`ULLTIA_PARAMS, .DT(DT)) dut (.clk(clk), .range_sel(range_sel), .iph(iph), .out(out));

    always #(DT * 0.5e12) clk = ~clk;

    real freqs[$];
    real f, t0, t, period, acc_s, acc_c, mag, phase, vmean;
    integer fd, n, k, nper, nsettle, nmeas;
    string path;

    initial begin
        if (!$value$plusargs("freqs=%s", path))
            $fatal(1, "tb_sweep: no +freqs=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "tb_sweep: cannot open %s", path);
        while ($fscanf(fd, "%f", f) == 1)
            freqs.push_back(f);
        $fclose(fd);
        if (freqs.size() == 0)
            $fatal(1, "tb_sweep: no frequency in %s", path);

        for (int r = 0; r < 2; r++) begin
            range_sel = r[0];
            foreach (freqs[i]) begin
                f = freqs[i];
                period = 1.0 / f;
                nsettle = $rtoi((SETTLE > 2.0 * period ? SETTLE : 2.0 * period) / DT);
                nper = $rtoi(MEASURE / period) + 1;
                nmeas = $rtoi(nper * period / DT);
                acc_s = 0.0;
                acc_c = 0.0;
                vmean = r[0] ? WR_VOUT : HG_VOUT;
                // step k: iph set on a falling edge, taken on the rising edge, and OUT read on the
                // next falling edge, after the model's update; t counts from this point's start
                for (k = 0; k < nsettle + nmeas; k++) begin
                    t = k * DT;
                    iph = IMEAN + IAMP * $sin(2.0 * PI * f * t);
                    @(posedge clk);
                    @(negedge clk);
                    if (k >= nsettle) begin
                        acc_s += (out - vmean) * $sin(2.0 * PI * f * t);
                        acc_c += (out - vmean) * $cos(2.0 * PI * f * t);
                    end
                end
                // over whole periods, 2/N sum(v sin) and 2/N sum(v cos) are OUT's in-phase and
                // quadrature parts
                acc_s = 2.0 * acc_s / nmeas;
                acc_c = 2.0 * acc_c / nmeas;
                mag = $sqrt(acc_s * acc_s + acc_c * acc_c) / IAMP;
                phase = $atan2(acc_c, acc_s) * 180.0 / PI;
                $display("point %s %.9e %.9e %.6f", r[0] ? "wr" : "hg", f, mag, phase);
            end
        end
        $display("done");
        $finish;
    end
endmodule
