// ulltia: real-number model of the transimpedance front end, photocurrent in, OUT out
// (specification.md, The check; architecture.md, Corners, layout, model).
//
// Per range, the transfer from the photocurrent to OUT is
//
//     OUT(s) = VOUT + ZT0 * s / (s + wl) * w0^2 / (s^2 + s w0/Q + w0^2) * (iph(s) - IMEAN)
//
//   ZT0   the transimpedance in the band (ohm, signed: OUT falls as the photocurrent rises),
//   w0, Q the pole pair (2 pi F0; Q < 0.5 is a real pair, Q > 0.5 a complex one; design-review
//         F15): the regulated cascode's input pole, OUTN's pole and the buffer's, fitted as one
//         pair to the product of the core's and the buffer's block responses,
//   wl    the low corner (2 pi FHP): the output coupling and Mf's gate filter, taken as one
//         first-order high-pass (design-review L4),
//   VOUT  OUT's DC level at the mean photocurrent IMEAN.
// Every parameter comes from block simulations at one corner (model/bench.tcl); none has a
// usable default, so a missing one stops the simulation at time zero.
//
// Discrete time: OUT is a sampled system clocked by clk (the bench's clock, of period DT). Each
// section is the bilinear transform of its s-domain form, prewarped at its own corner so that the
// corner is exact: with k = tan(w DT / 2), s -> (w / k) (1 - 1/z) / (1 + 1/z). At DT = 1 ps the
// -3 dB point of a 3 GHz pair moves by ~1e-4; tests/model.test holds the -3 dB point and the step
// response to their continuous-time closed forms.
// Not modelled: the slow settling of OUT after a change of RANGE (the coupling's, 2.4-3.9 us, a
// datasheet figure of the transistors), noise, and limiting at large photocurrent.
`timescale 1ps / 1fs

module ulltia #(
    parameter real HG_ZT0  = 0.0,     // ohm, high gain (RANGE = 0)
    parameter real HG_F0   = 0.0,     // Hz
    parameter real HG_Q    = 0.0,
    parameter real HG_FHP  = 0.0,     // Hz
    parameter real HG_VOUT = 0.0,     // V
    parameter real WR_ZT0  = 0.0,     // ohm, wide range (RANGE = 1)
    parameter real WR_F0   = 0.0,     // Hz
    parameter real WR_Q    = 0.0,
    parameter real WR_FHP  = 0.0,     // Hz
    parameter real WR_VOUT = 0.0,     // V
    parameter real IMEAN   = 20e-6,   // A, the mean photocurrent at which VOUT holds
    parameter real DT      = 1e-12    // s, clk's period: the sample step
) (
    input  logic clk,
    input  logic range_sel,   // the RANGE pin: 0 high gain, 1 wide range
    input  real  iph,         // A, photocurrent
    output real  out          // V, OUT
);
    localparam real PI = 3.14159265358979323846;

    // The range's parameters, and each section's bilinear coefficients.
    real zt0, w0, q, wl, vout;
    assign zt0  = range_sel ? WR_ZT0 : HG_ZT0;
    assign w0   = 2.0 * PI * (range_sel ? WR_F0 : HG_F0);
    assign q    = range_sel ? WR_Q : HG_Q;
    assign wl   = 2.0 * PI * (range_sel ? WR_FHP : HG_FHP);
    assign vout = range_sel ? WR_VOUT : HG_VOUT;

    real kl, kp, np;
    assign kl = $tan(wl * DT / 2.0);
    assign kp = $tan(w0 * DT / 2.0);
    assign np = 1.0 + kp / q + kp * kp;

    // State: the photocurrent's last sample, the high-passed current and the pair's output, each
    // with its previous values (1, 2: one and two clocks ago).
    real i1 = IMEAN;
    real x1 = 0.0, x2 = 0.0;
    real y1 = 0.0, y2 = 0.0;
    real x, y;

    // s / (s + wl): the output coupling's high-pass, on the photocurrent about its mean
    assign x = ((iph - i1) + (1.0 - kl) * x1) / (1.0 + kl);
    // w0^2 / (s^2 + s w0/Q + w0^2) times ZT0: the pole pair
    assign y = (zt0 * kp * kp * (x + 2.0 * x1 + x2) - 2.0 * (kp * kp - 1.0) * y1
                - (1.0 - kp / q + kp * kp) * y2) / np;

    always @(posedge clk) begin
        i1 <= iph;
        x2 <= x1;
        x1 <= x;
        y2 <= y1;
        y1 <= y;
        out <= vout + y;
    end

    // A parameter that was not given stops the run.
    initial begin
        if (!(HG_ZT0 != 0.0 && HG_F0 > 0.0 && HG_Q > 0.0 && HG_FHP > 0.0 && HG_VOUT > 0.0))
            $fatal(1, "ulltia: a high-gain parameter is missing or out of range (HG_ZT0 %g, HG_F0 %g, HG_Q %g, HG_FHP %g, HG_VOUT %g)",
                   HG_ZT0, HG_F0, HG_Q, HG_FHP, HG_VOUT);
        if (!(WR_ZT0 != 0.0 && WR_F0 > 0.0 && WR_Q > 0.0 && WR_FHP > 0.0 && WR_VOUT > 0.0))
            $fatal(1, "ulltia: a wide-range parameter is missing or out of range (WR_ZT0 %g, WR_F0 %g, WR_Q %g, WR_FHP %g, WR_VOUT %g)",
                   WR_ZT0, WR_F0, WR_Q, WR_FHP, WR_VOUT);
        if (!(DT > 0.0 && 2.0 * PI * (HG_F0 > WR_F0 ? HG_F0 : WR_F0) * DT < 0.5))
            $fatal(1, "ulltia: the step DT = %g s is too long for the pole pair (w0 DT must stay under 0.5)", DT);
    end
endmodule
