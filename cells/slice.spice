.subckt slice inp inn cp cn rp rn clk cal fineb tpb4 tpb3 tpb2 tpb1 tpb0 tnb4 tnb3 tnb2 tnb1 tnb0 q vdd vss
xsel inp inn cp cn cal gp gn vdd vss insel
xcmp gp gn rp rn clk dp dn op on vdd vss comparator
xtp dp tpb4 tpb3 tpb2 tpb1 tpb0 vss trimbank
xtn dn tnb4 tnb3 tnb2 tnb1 tnb0 vss trimbank
xsr op on q vdd vss srlatch
xfc dp dn fineb vdd vss finecap
.ends slice
