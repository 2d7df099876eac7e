* Comparator bench rig
* The comparator with its own clock generator, so it sees phi1 and BLANK as
* in the modulator, and the rest of that generator's load. INN sits at VCM
* and INP is driven from the deck's source on inp_src, both through 50 Ohm
* with 10 pF. The deck includes benches/clock_reset.spice ahead of this file.
XCG clk rst_n phi1 phi1b phi1r phi1d phi1db phi2 phi2x phi2d phi2db rsti blank vdd 0 clockgen

VINN inn_src 0 0.7
RINN inn_src inn 50
CINN inn 0 10p
RINP inp_src inp 50
CINP inp 0 10p

XCMP inp inn phi1 blank bit bitb vdd 0 comparator

* kit flip-flop input on BIT
CBIT bit 0 5f

XS2 inn inn phi1r 0 switch_n
CWPHI1 phi1 0 10f
CWPHI1R phi1r 0 10f
CWBLANK blank 0 10f
