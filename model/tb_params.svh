// The model's parameters (model/ulltia.sv), as the model's benches (tb_sweep.sv, tb_prbs.sv)
// declare them and pass them on: each is given on iverilog's command line (-P), and a missing one
// stays at 0 and stops the model at time zero.
parameter real HG_ZT0  = 0.0;
parameter real HG_F0   = 0.0;
parameter real HG_Q    = 0.0;
parameter real HG_FHP  = 0.0;
parameter real HG_VOUT = 0.0;
parameter real WR_ZT0  = 0.0;
parameter real WR_F0   = 0.0;
parameter real WR_Q    = 0.0;
parameter real WR_FHP  = 0.0;
parameter real WR_VOUT = 0.0;
parameter real IMEAN   = 20e-6;

`define ULLTIA_PARAMS \
    .HG_ZT0(HG_ZT0), .HG_F0(HG_F0), .HG_Q(HG_Q), .HG_FHP(HG_FHP), .HG_VOUT(HG_VOUT), \
    .WR_ZT0(WR_ZT0), .WR_F0(WR_F0), .WR_Q(WR_Q), .WR_FHP(WR_FHP), .WR_VOUT(WR_VOUT), .IMEAN(IMEAN)
