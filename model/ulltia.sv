// per range, photocurrent to OUT (doc/model.md):
//     OUT(s) = VOUT + ZT0 e^(-s TD) s / (s + wl) w0^2 / (s^2 + s w0/Q + w0^2) (iph(s) - IMEAN)
// each section by the bilinear transform prewarped at its own corner, s -> (w / k) (1 - 1/z) / (1 + 1/z)
// with k = tan(w DT / 2); the delay as whole clock steps and a fraction, linear between two taps.
// no parameter but IMEAN and DT has a usable default: a missing one stops the run at time zero.
`timescale 1ps / 1fs

module ulltia #(
    parameter real HG_ZT0  = 0.0,     // ohm, high gain (RANGE = 0); signed, OUT falls as iph rises
    parameter real HG_F0   = 0.0,     // Hz
    parameter real HG_Q    = 0.0,
    parameter real HG_FHP  = 0.0,     // Hz
    parameter real HG_TD   = -1.0,    // s
    parameter real HG_VOUT = 0.0,     // V
    parameter real WR_ZT0  = 0.0,     // ohm, wide range (RANGE = 1)
    parameter real WR_F0   = 0.0,     // Hz
    parameter real WR_Q    = 0.0,
    parameter real WR_FHP  = 0.0,     // Hz
    parameter real WR_TD   = -1.0,    // s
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

    // delay line: TD = (N + FR) DT, N whole steps
    localparam int  NMAX  = 4096;
    localparam real TDMAX = HG_TD > WR_TD ? HG_TD : WR_TD;
    localparam int  ND    = (TDMAX > 0.0 && TDMAX / DT < NMAX) ? $rtoi(TDMAX / DT) + 1 : 1;
    localparam int  HG_N  = (HG_TD > 0.0 && HG_TD / DT < NMAX) ? $rtoi(HG_TD / DT) : 0;
    localparam int  WR_N  = (WR_TD > 0.0 && WR_TD / DT < NMAX) ? $rtoi(WR_TD / DT) : 0;
    localparam real HG_FR = HG_TD > 0.0 ? HG_TD / DT - HG_N : 0.0;
    localparam real WR_FR = WR_TD > 0.0 ? WR_TD / DT - WR_N : 0.0;

    // range select
    real zt0, w0, q, wl, vout, fr;
    int  n;
    assign zt0  = range_sel ? WR_ZT0 : HG_ZT0;
    assign w0   = 2.0 * PI * (range_sel ? WR_F0 : HG_F0);
    assign q    = range_sel ? WR_Q : HG_Q;
    assign wl   = 2.0 * PI * (range_sel ? WR_FHP : HG_FHP);
    assign vout = range_sel ? WR_VOUT : HG_VOUT;
    assign n    = range_sel ? WR_N : HG_N;
    assign fr   = range_sel ? WR_FR : HG_FR;

    // bilinear coefficients
    real kl, kp, np;
    assign kl = $tan(wl * DT / 2.0);
    assign kp = $tan(w0 * DT / 2.0);
    assign np = 1.0 + kp / q + kp * kp;

    // state: 1 and 2 are one and two clocks ago
    real i1 = IMEAN;
    real x1 = 0.0, x2 = 0.0;
    real y1 = 0.0, y2 = 0.0;
    real x, y;

    // delay line as a ring of ND + 1 places: y goes to place p, which then moves on by one
    real d [0:ND];
    int  p = 0;

    // y k clocks ago, 0 <= k <= ND
    function automatic real ago(int k);
        return k == 0 ? y : d[(p + ND + 1 - k) % (ND + 1)];
    endfunction

    // s / (s + wl): the coupling's high-pass, on iph about its mean
    assign x = ((iph - i1) + (1.0 - kl) * x1) / (1.0 + kl);
    // ZT0 w0^2 / (s^2 + s w0/Q + w0^2): the pole pair
    assign y = (zt0 * kp * kp * (x + 2.0 * x1 + x2) - 2.0 * (kp * kp - 1.0) * y1
                - (1.0 - kp / q + kp * kp) * y2) / np;

    always @(posedge clk) begin
        i1 <= iph;
        x2 <= x1;
        x1 <= x;
        y2 <= y1;
        y1 <= y;
        d[p] <= y;
        p <= p == ND ? 0 : p + 1;
        // e^(-s TD): y at n + fr clocks back
        out <= vout + (1.0 - fr) * ago(n) + fr * ago(n + 1);
    end

    initial begin
        for (int k = 0; k <= ND; k++)
            d[k] = 0.0;
        if (!(HG_ZT0 != 0.0 && HG_F0 > 0.0 && HG_Q > 0.0 && HG_FHP > 0.0 && HG_TD >= 0.0 && HG_VOUT > 0.0))
            $fatal(1, "ulltia: a high-gain parameter is missing or out of range (HG_ZT0 %g, HG_F0 %g, HG_Q %g, HG_FHP %g, HG_TD %g, HG_VOUT %g)",
                   HG_ZT0, HG_F0, HG_Q, HG_FHP, HG_TD, HG_VOUT);
        if (!(WR_ZT0 != 0.0 && WR_F0 > 0.0 && WR_Q > 0.0 && WR_FHP > 0.0 && WR_TD >= 0.0 && WR_VOUT > 0.0))
            $fatal(1, "ulltia: a wide-range parameter is missing or out of range (WR_ZT0 %g, WR_F0 %g, WR_Q %g, WR_FHP %g, WR_TD %g, WR_VOUT %g)",
                   WR_ZT0, WR_F0, WR_Q, WR_FHP, WR_TD, WR_VOUT);
        if (!(DT > 0.0 && 2.0 * PI * (HG_F0 > WR_F0 ? HG_F0 : WR_F0) * DT < 0.5))
            $fatal(1, "ulltia: the step DT = %g s is too long for the pole pair (w0 DT must stay under 0.5)", DT);
        if (!(TDMAX / DT < NMAX))
            $fatal(1, "ulltia: the delay %g s spans %0d steps or more of DT = %g s", TDMAX, NMAX, DT);
    end
endmodule
