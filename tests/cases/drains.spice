* drain and output nodes with their wiring
.subckt cell dp dn op on gp gn rp rn clk vss vdd xsel_cali
C0 dp vss 2f
C1 vss dp 1f
C2 dp dn 0.5f
C3 dp xcmp_tail 0.25f
C4 dn vss 4f
C5 op on 1f
C6 op clk 0.75f
C7 on vdd 0.5f
C8 gp clk 0.5f
C9 gn vss 1f
C10 clk rp 1f
C11 rn vss 2f
C12 dn clk 0.25f
C13 xsel_cali gn 0.125f
.ends cell
