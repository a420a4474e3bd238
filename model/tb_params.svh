// the model's parameters as its benches declare and pass them on, each given on iverilog's
// command line (-P); one left out keeps its default and stops the model at time zero
parameter real HG_ZT0  = 0.0;
parameter real HG_F0   = 0.0;
parameter real HG_Q    = 0.0;
parameter real HG_FHP  = 0.0;
parameter real HG_TD   = -1.0;
parameter real HG_VOUT = 0.0;
parameter real WR_ZT0  = 0.0;
parameter real WR_F0   = 0.0;
parameter real WR_Q    = 0.0;
parameter real WR_FHP  = 0.0;
parameter real WR_TD   = -1.0;
parameter real WR_VOUT = 0.0;
parameter real IMEAN   = 20e-6;

`define ULLTIA_PARAMS \
    .HG_ZT0(HG_ZT0), .HG_F0(HG_F0), .HG_Q(HG_Q), .HG_FHP(HG_FHP), .HG_TD(HG_TD), .HG_VOUT(HG_VOUT), \
    .WR_ZT0(WR_ZT0), .WR_F0(WR_F0), .WR_Q(WR_Q), .WR_FHP(WR_FHP), .WR_TD(WR_TD), .WR_VOUT(WR_VOUT), \
    .IMEAN(IMEAN)
