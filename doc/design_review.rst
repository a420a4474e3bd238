Second review of the plan: cases that held
==========================================

Cases found by reading the plan (architecture.md) and the specification, checked here by the
shortest simulation that shows each. Figures are schematic, ngspice 45, 2026-12-21; "signoff run"
is ``signoff run signoff/ulltia.toml``; the first review's findings (F1-F17) are in
``doc/review.md``.

Case 1: the wide-range bandwidth budget left out poles
------------------------------------------------------

*Held.* The plan's WR row counted only OUTN's and OUT's poles (>= 3.1 GHz at tt). With every pole
the whole TIA made 2.20 GHz at ss_hot (signoff run of the cells of commit d739b44) against 2.5 GHz:
the core alone (photodiode, IN, P and OUTN together) reached ~2.5 GHz and the buffer ~3.1 GHz there.
At tt the same cells made 2.82 GHz, better than the case's estimate of 2.3 GHz, since the regulated
cascode's input leaves some peaking; at ss_hot the case was right.

*Fixed* in the circuits, no limit eased: the buffer's CS narrowed and denser, the N booster's current
doubled (paid for by the follower's, which bought little bandwidth), M_P widened and the R_P shunt
strengthened in WR. WR is now 2.57 GHz at ss_hot (signoff run on commit 2d0ca56), 3.30 GHz at tt,
with WR gain 55.59 dBohm at ff_hot and 14.04 mW. The budget with every pole and the attempts are in
``doc/wr_bandwidth.md``; the split (core >= 2.7 GHz, buffer >= 4.0 GHz, each at every corner) is
kept as two rows of ``signoff/ulltia.toml``, ``wr_core_bw`` and ``wr_buffer_bw``. The margin at
ss_hot is thin (2.7%), and the spare power the case proposed to spend is not there: the IP takes
13.8-14.0 mW of its 15.

Case 2: the common-mode margin was a distance, never negative
-------------------------------------------------------------

*Held* for the definition as written (architecture.md, Definitions: "the smaller distance of OUT's
DC level to either edge"): OUT at 1.5 V under a 1.7-3.6 V window would read +200 mV.

*Fixed* in the measurement: ``meas/window.tcl`` prints the signed margin
min(V_OUT - win_lo, win_hi - V_OUT), negative outside the window, so the mismatch rows' mean and
sigma see samples outside as negative. Kept as cases of ``tests/meas.test``: OUT inside (positive),
below the lower edge (the case's numbers give -200 mV) and above the upper edge (negative).
