* slice: one humslice decision level, the drawn unit. Hand-written.
* insel (10 MOS) + comparator (18) + trimbank on dp (5) + trimbank on dn (5) + srlatch (12) = 50 MOS.
*
* Ports
*   inp inn     the input bus (normal mode, cal = 0)
*   cp cn       the level's own taps as seen by the calibration path (cal = 1); in the array they are
*               the same taps as rp rn, on their own wire, so a bench can offset the calibration path alone
*   rp rn       the comparator's reference taps: rp = t_k, rn = t_(16-k)
*   clk         the buffered clock (high: evaluate, low: reset)
*   cal         1: the comparator compares cp with cn (offset search); 0: inp, inn with rp, rn
*   tpb4..tpb0  trim capacitors on dp, ACTIVE LOW: a bit at 0 V adds its capacitor (raises the trip point)
*   tnb4..tnb0  trim capacitors on dn, active low (lowers the trip point)
*   q           1 when v(inp) - v(inn) > v(rp) - v(rn) (plus the trimmed offset); held through reset
.subckt slice inp inn cp cn rp rn clk cal fineb tpb4 tpb3 tpb2 tpb1 tpb0 tnb4 tnb3 tnb2 tnb1 tnb0 q vdd vss
xsel inp inn cp cn cal gp gn vdd vss insel
xcmp gp gn rp rn clk dp dn op on vdd vss comparator
xtp dp tpb4 tpb3 tpb2 tpb1 tpb0 vss trimbank
xtn dn tnb4 tnb3 tnb2 tnb1 tnb0 vss trimbank
xsr op on q vdd vss srlatch
xfc dp dn fineb vdd vss finecap
.ends slice
