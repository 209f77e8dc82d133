dom_and2_x1 evaluate against its keeper with the grid's slowest input edge
* CLK is high and B high, so only the keeper holds dyn while A rises over 4.18 ns (20 % to 80 %
* in 2.507 ns, the slowest slew of the kit's table). Y drives four dom_and2_x1 A pins.

.param half={vdd/2}
.param ramp=4.18n

Vsupply vdd 0 {vdd}
Vclock clk 0 pulse(0 {vdd} 0.2n 20p 20p 12n 20n)
Va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
Xgate clk a vdd y vdd 0 dom_and2_x1
Xload1 clk y vdd y1 vdd 0 dom_and2_x1
Xload2 clk y vdd y2 vdd 0 dom_and2_x1
Xload3 clk y vdd y3 vdd 0 dom_and2_x1
Xload4 clk y vdd y4 vdd 0 dom_and2_x1

.control
set num_threads=1
.endc

.tran 2p 10n

.meas tran slow_eval trig v(a) val=half rise=1 targ v(y) val=half rise=1
.meas tran a_at_y find v(a) when v(y)=half rise=1
.meas tran dom_and2_x1_slow_eval_ps param='slow_eval*1e12'
.meas tran dom_and2_x1_slow_eval_a_frac param='a_at_y/vdd'

.end
