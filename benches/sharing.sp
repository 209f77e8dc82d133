dom_and2_x1, dom_and3_x1, dom_and4_x1 and dom_ao22_x1 charge sharing into a following domino gate

.options num_threads=1

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Cycle 1 evaluates with A low and B high, which leaves n1 and n2 discharged.
* B falls in the precharge after it, and A rises in the middle of cycle 2 while B still cuts the stack.
Vclk clk_src 0 pwl(0 0 1n 0 1.5n {vdd} 3n {vdd} 3.5n 0 5n 0 5.5n {vdd} 9n {vdd} 9.5n 0)
Va a_src 0 pwl(0 0 6n 0 6.5n {vdd} 9.5n {vdd} 10n 0)
Vb b_src 0 pwl(0 {vdd} 3.5n {vdd} 4n 0)

* edge shaping
Xclk1 clk_n clk_src vdd vss sg13g2_inv_1
Xclk2 clk clk_n vdd vss sg13g2_inv_1
Xclk3 clk_load clk_n vdd vss sg13g2_inv_1
Xa1 a_n a_src vdd vss sg13g2_inv_1
Xa2 a a_n vdd vss sg13g2_inv_1
Xb1 b_n b_src vdd vss sg13g2_inv_1
Xb2 b b_n vdd vss sg13g2_inv_1

* gate under test and the following gate
Xdut clk a b y vdd vss dom_and2_x1
Xnext clk y vdd y_next vdd vss dom_and2_x1

* fanout of the following gate
Xload1 clk_load y_next vss y_load1 vdd vss dom_and2_x1
Xload2 clk_load y_next vss y_load2 vdd vss dom_and2_x1
Xload3 clk_load y_next vss y_load3 vdd vss dom_and2_x1

* dom_and4_x1: cycle 1 evaluates with A low and B, C and D high, which leaves n1 to n4
* discharged. D falls in the precharge after it and cuts the stack, while B and C stay high, so
* that n1 to n3 stay discharged: were B and C to rise again in cycle 2, their channels would
* pull the floating nodes up to about a third of the supply first. A rises in the middle of
* cycle 2, and dyn meets all three inner nodes at once.
* Its clock has a chain of its own, so that the dom_and2_x1 stage sees the same clock edges as alone.
Xclk41 clk4_n clk_src vdd vss sg13g2_inv_1
Xclk42 clk4 clk4_n vdd vss sg13g2_inv_1
Xclk43 clk4_load clk4_n vdd vss sg13g2_inv_1
Va4 a4_src 0 pwl(0 0 6n 0 6.5n {vdd} 9.5n {vdd} 10n 0)
Vbc4 bc4_src 0 pwl(0 {vdd} 9.5n {vdd} 10n 0)
Vd4 d4_src 0 pwl(0 {vdd} 3.5n {vdd} 4n 0)
Xa41 a4_n a4_src vdd vss sg13g2_inv_1
Xa42 a4 a4_n vdd vss sg13g2_inv_1
Xbc41 bc4_n bc4_src vdd vss sg13g2_inv_1
Xbc42 bc4 bc4_n vdd vss sg13g2_inv_1
Xd41 d4_n d4_src vdd vss sg13g2_inv_1
Xd42 d4 d4_n vdd vss sg13g2_inv_1
Xdut4 clk4 a4 bc4 bc4 d4 y4 vdd vss dom_and4_x1
Xnext4 clk4 y4 vdd vdd vdd y4_next vdd vss dom_and4_x1
Xload41 clk4_load y4_next vss vss vss y4_load1 vdd vss dom_and4_x1
Xload42 clk4_load y4_next vss vss vss y4_load2 vdd vss dom_and4_x1
Xload43 clk4_load y4_next vss vss vss y4_load3 vdd vss dom_and4_x1

* dom_and3_x1: as dom_and4_x1, with C cutting the stack and B held high, so that dyn meets n1
* and n2 at once when A rises.
Xclk31 clk3_n clk_src vdd vss sg13g2_inv_1
Xclk32 clk3 clk3_n vdd vss sg13g2_inv_1
Xclk33 clk3_load clk3_n vdd vss sg13g2_inv_1
Va3 a3_src 0 pwl(0 0 6n 0 6.5n {vdd} 9.5n {vdd} 10n 0)
Vb3 b3_src 0 pwl(0 {vdd} 9.5n {vdd} 10n 0)
Vc3 c3_src 0 pwl(0 {vdd} 3.5n {vdd} 4n 0)
Xa31 a3_n a3_src vdd vss sg13g2_inv_1
Xa32 a3 a3_n vdd vss sg13g2_inv_1
Xb31 b3_n b3_src vdd vss sg13g2_inv_1
Xb32 b3 b3_n vdd vss sg13g2_inv_1
Xc31 c3_n c3_src vdd vss sg13g2_inv_1
Xc32 c3 c3_n vdd vss sg13g2_inv_1
Xdut3 clk3 a3 b3 c3 y3 vdd vss dom_and3_x1
Xnext3 clk3 y3 vdd vdd y3_next vdd vss dom_and3_x1
Xload31 clk3_load y3_next vss vss y3_load1 vdd vss dom_and3_x1
Xload32 clk3_load y3_next vss vss y3_load2 vdd vss dom_and3_x1
Xload33 clk3_load y3_next vss vss y3_load3 vdd vss dom_and3_x1

* dom_ao22_x1: cycle 1 evaluates with A1 and B1 low and A2 and B2 high, which leaves na, nb
* and n1 discharged. A2 and B2 fall in the precharge after it and cut both branches, and A1
* and B1 rise together in the middle of cycle 2, so that dyn meets both inner nodes at once.
Xclko1 clko_n clk_src vdd vss sg13g2_inv_1
Xclko2 clko clko_n vdd vss sg13g2_inv_1
Xclko3 clko_load clko_n vdd vss sg13g2_inv_1
Vao1 ao1_src 0 pwl(0 0 6n 0 6.5n {vdd} 9.5n {vdd} 10n 0)
Vao2 ao2_src 0 pwl(0 {vdd} 3.5n {vdd} 4n 0)
Xao11 ao1_n ao1_src vdd vss sg13g2_inv_1
Xao12 ao1 ao1_n vdd vss sg13g2_inv_1
Xao21 ao2_n ao2_src vdd vss sg13g2_inv_1
Xao22 ao2 ao2_n vdd vss sg13g2_inv_1
Xdutao clko ao1 ao2 ao1 ao2 yao vdd vss dom_ao22_x1
Xnextao clko yao vdd vss vss yao_next vdd vss dom_ao22_x1
Xloadao1 clko_load yao_next vss vss vss yao_load1 vdd vss dom_ao22_x1
Xloadao2 clko_load yao_next vss vss vss yao_load2 vdd vss dom_ao22_x1
Xloadao3 clko_load yao_next vss vss vss yao_load3 vdd vss dom_ao22_x1

.tran 2p 10.5n

* Cycle 2, from the start of the CLK source's rise to the start of its fall. The driver
* delay keeps CLK low at the start and high at the end of this window.
.meas tran dom_and2_x1_next_y_frac max par('v(y_next)/vdd') from=5n to=9n
.meas tran dom_and2_x1_dyn_min_frac min par('v(xdut.dyn)/vdd') from=5n to=9n
.meas tran dom_and2_x1_y_peak_frac max par('v(y)/vdd') from=5n to=9n
.meas tran dom_and3_x1_next_y_frac max par('v(y3_next)/vdd') from=5n to=9n
.meas tran dom_and3_x1_dyn_min_frac min par('v(xdut3.dyn)/vdd') from=5n to=9n
.meas tran dom_and3_x1_y_peak_frac max par('v(y3)/vdd') from=5n to=9n
.meas tran dom_and3_x1_n1_frac find par('v(xdut3.n1)/vdd') at=6.2n
.meas tran dom_and3_x1_n2_frac find par('v(xdut3.n2)/vdd') at=6.2n
.meas tran dom_ao22_x1_next_y_frac max par('v(yao_next)/vdd') from=5n to=9n
.meas tran dom_ao22_x1_dyn_min_frac min par('v(xdutao.dyn)/vdd') from=5n to=9n
.meas tran dom_ao22_x1_y_peak_frac max par('v(yao)/vdd') from=5n to=9n
.meas tran dom_ao22_x1_na_frac find par('v(xdutao.na)/vdd') at=6.2n
.meas tran dom_ao22_x1_nb_frac find par('v(xdutao.nb)/vdd') at=6.2n
.meas tran dom_and4_x1_next_y_frac max par('v(y4_next)/vdd') from=5n to=9n
.meas tran dom_and4_x1_dyn_min_frac min par('v(xdut4.dyn)/vdd') from=5n to=9n
.meas tran dom_and4_x1_y_peak_frac max par('v(y4)/vdd') from=5n to=9n
* the inner nodes just before A rises, as shares of vdd
.meas tran dom_and4_x1_n1_frac find par('v(xdut4.n1)/vdd') at=6.2n
.meas tran dom_and4_x1_n2_frac find par('v(xdut4.n2)/vdd') at=6.2n
.meas tran dom_and4_x1_n3_frac find par('v(xdut4.n3)/vdd') at=6.2n

.end
