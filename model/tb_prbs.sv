// A bit pattern through the model (model/ulltia.sv): the eyes of make model-eye (model/eye.tcl)
// and the step responses of tests/model.test.
//
//     iverilog -g2012 -I model -o prbs.vvp -P tb_prbs.HG_ZT0=... (every parameter of ulltia) \
//         -P tb_prbs.RATE=2.5e9 -P tb_prbs.EDGE=80e-12 -P tb_prbs.RANGE_SEL=0 \
//         model/ulltia.sv model/tb_prbs.sv
//     vvp prbs.vvp +bits=FILE +out=FILE
//
// The photocurrent is the eye benches' (bench/lib/prbs.tcl, prbs::pwl): the mean of LO and HI
// until T0, then bit k of the bits file (0 or 1, one a line) in [T0 + k UI, T0 + (k+1) UI); a
// change of level starts at the bit boundary and is a straight ramp of EDGE / 0.8 (so EDGE is its
// 10-90% time). The model is clocked at DT = UI / STEPS, and OUT is written at every step:
//     # rate=RATE ui_ps=UI t0_ps=T0 from_ps=T0+FIRST*UI dt_ps=DT range=hg|wr bits=N
//     TIME_PS OUT_V                  (one line a step, from time 0 to the end of the last bit)
// then "# done". A missing or empty bits file, or one with a value other than 0 and 1, stops it
// with $fatal.
`timescale 1ps / 1fs

module tb_prbs;
    `include "tb_params.svh"
    parameter real RATE    = 2.5e9;    // bit/s
    parameter real EDGE    = 80e-12;   // s, 10-90%
    parameter real LO      = 0.0;      // A
    parameter real HI      = 40e-6;    // A
    parameter real T0      = 1e-9;     // s, the first bit's start
    parameter int  STEPS   = 64;       // model steps a bit
    parameter int  FIRST   = 0;        // the first bit that the eye judges (the header says when)
    parameter bit  RANGE_SEL = 1'b0;   // 0 high gain, 1 wide range

    localparam real UI   = 1.0 / RATE;
    localparam real DT   = UI / STEPS;
    localparam real RAMP = EDGE / 0.8;

    logic clk = 1'b0;
    real  iph = (LO + HI) / 2.0;
    real  out;

    ulltia #(`ULLTIA_PARAMS, .DT(DT)) dut (.clk(clk), .range_sel(RANGE_SEL), .iph(iph), .out(out));

    always #(DT * 0.5e12) clk = ~clk;

    bit    bits[$];
    int    b, fd, fo, n, nsteps;
    string path, opath;

    // The photocurrent at time T (s), by prbs::pwl's rule.
    function automatic real current(real t);
        int k;
        real tk, from, want;
        if (t < T0)
            return (LO + HI) / 2.0;
        k = $rtoi((t - T0) / UI);
        if (k >= bits.size())
            k = bits.size() - 1;
        tk = T0 + k * UI;
        want = bits[k] ? HI : LO;
        from = (k == 0) ? (LO + HI) / 2.0 : (bits[k - 1] ? HI : LO);
        if (t - tk < RAMP)
            return from + (want - from) * (t - tk) / RAMP;
        return want;
    endfunction

    initial begin
        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "tb_prbs: no +bits=FILE");
        if (!$value$plusargs("out=%s", opath))
            $fatal(1, "tb_prbs: no +out=FILE");
        if (RAMP >= UI)
            $fatal(1, "tb_prbs: a ramp of %g s does not fit a bit of %g s", RAMP, UI);
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "tb_prbs: cannot open %s", path);
        while ($fscanf(fd, "%d", b) == 1) begin
            if (b != 0 && b != 1)
                $fatal(1, "tb_prbs: a bit of value %0d in %s", b, path);
            bits.push_back(b[0]);
        end
        $fclose(fd);
        if (bits.size() == 0)
            $fatal(1, "tb_prbs: no bit in %s", path);
        fo = $fopen(opath, "w");
        if (fo == 0)
            $fatal(1, "tb_prbs: cannot write %s", opath);
        $fdisplay(fo, "# rate=%g ui_ps=%.6f t0_ps=%.6f from_ps=%.6f dt_ps=%.9f range=%s bits=%0d", RATE,
                  UI * 1e12, T0 * 1e12, (T0 + FIRST * UI) * 1e12, DT * 1e12, RANGE_SEL ? "wr" : "hg",
                  bits.size());

        // Step n reads the photocurrent at t = n DT on the rising edge; OUT, which answers it, is
        // written at the next falling edge, before the next sample is set.
        nsteps = $rtoi((T0 + bits.size() * UI) / DT) + 1;
        iph = current(0.0);
        for (n = 0; n < nsteps; n++) begin
            @(posedge clk);
            @(negedge clk);
            $fdisplay(fo, "%.6f %.9e", n * DT * 1e12, out);
            iph = current((n + 1) * DT);
        end
        $fdisplay(fo, "# done");
        $fclose(fo);
        $finish;
    end
endmodule
