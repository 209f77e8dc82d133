Isdor cells against their nearest sg13g2_stdcell cells, FO4 stages in one run
* Every cell under test has its own supply source. Drivers and loads share vdrv, and every
* input edge comes from a kit inverter chain that is the same for both cells of a pair.

.param half={vdd/2}
.param slew_low={0.2*vdd}
.param slew_high={0.8*vdd}

* supplies
Vdrv vdrv 0 {vdd}
Vinv vinv 0 {vdd}
Vkinv vkinv 0 {vdd}
Vbuf vbuf 0 {vdd}
Vkbuf vkbuf 0 {vdd}
Vdom vdom 0 {vdd}
Vkand vkand 0 {vdd}
Vdor vdor 0 {vdd}
Vkor vkor 0 {vdd}
Vda3 vda3 0 {vdd}
Vka3 vka3 0 {vdd}
Vda4 vda4 0 {vdd}
Vka4 vka4 0 {vdd}
Vdo4 vdo4 0 {vdd}
Vko4 vko4 0 {vdd}
Vdao vdao 0 {vdd}
Vkao vkao 0 {vdd}
Vref vref 0 {vdd}

* input waveforms, shaped by the chains below
Vstatic s_static 0 pulse(0 {vdd} 1n 50p 50p 2n 20n)
Vclock s_clock 0 pulse(0 {vdd} 1.5n 50p 50p 1.95n 4n)
Vdata s_data 0 pulse(0 {vdd} 2n 50p 50p 0.95n 20n)
Venable s_enable 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0)
Vrefin s_ref 0 pulse(0 {vdd} 1n 50p 50p 2n 20n)

* inv_x1 against sg13g2_inv_1
Xinv_d1 inv_m s_static vdrv 0 sg13g2_inv_1
Xinv_d2 inv_a inv_m vdrv 0 sg13g2_inv_1
Xinv inv_a inv_y vinv 0 inv_x1
Xinv_l1 inv_y inv_l1 vdrv 0 inv_x1
Xinv_l2 inv_y inv_l2 vdrv 0 inv_x1
Xinv_l3 inv_y inv_l3 vdrv 0 inv_x1
Xinv_l4 inv_y inv_l4 vdrv 0 inv_x1

Xkinv_d1 kinv_m s_static vdrv 0 sg13g2_inv_1
Xkinv_d2 kinv_a kinv_m vdrv 0 sg13g2_inv_1
Xkinv kinv_y kinv_a vkinv 0 sg13g2_inv_1
Xkinv_l1 kinv_l1 kinv_y vdrv 0 sg13g2_inv_1
Xkinv_l2 kinv_l2 kinv_y vdrv 0 sg13g2_inv_1
Xkinv_l3 kinv_l3 kinv_y vdrv 0 sg13g2_inv_1
Xkinv_l4 kinv_l4 kinv_y vdrv 0 sg13g2_inv_1

* buf_x2 against sg13g2_buf_2
Xbuf_d1 buf_m s_static vdrv 0 sg13g2_inv_1
Xbuf_d2 buf_a buf_m vdrv 0 sg13g2_inv_1
Xbuf buf_a buf_x vbuf 0 buf_x2
Xbuf_l1 buf_x buf_l1 vdrv 0 buf_x2
Xbuf_l2 buf_x buf_l2 vdrv 0 buf_x2
Xbuf_l3 buf_x buf_l3 vdrv 0 buf_x2
Xbuf_l4 buf_x buf_l4 vdrv 0 buf_x2

Xkbuf_d1 kbuf_m s_static vdrv 0 sg13g2_inv_1
Xkbuf_d2 kbuf_a kbuf_m vdrv 0 sg13g2_inv_1
Xkbuf kbuf_x kbuf_a vkbuf 0 sg13g2_buf_2
Xkbuf_l1 kbuf_l1 kbuf_x vdrv 0 sg13g2_buf_2
Xkbuf_l2 kbuf_l2 kbuf_x vdrv 0 sg13g2_buf_2
Xkbuf_l3 kbuf_l3 kbuf_x vdrv 0 sg13g2_buf_2
Xkbuf_l4 kbuf_l4 kbuf_x vdrv 0 sg13g2_buf_2

* dom_and2_x1 against sg13g2_and2_1
* CLK rises at 1.5 ns with dyn precharged, A rises at 2 ns with B high, CLK falls at 3.5 ns.
* B falls at 4.5 ns, so the next cycle, from 5.5 ns, is idle. The loads evaluate on a clock of
* their own chain, so that the CLK probe carries only the charge of the cell under test.
Xdom_c1 dom_cm s_clock vdrv 0 sg13g2_inv_1
Xdom_c2 dom_clkd dom_cm vdrv 0 sg13g2_inv_1
Vclkpin dom_clkd dom_clk 0
Xdom_a1 dom_am s_data vdrv 0 sg13g2_inv_1
Xdom_a2 dom_a dom_am vdrv 0 sg13g2_inv_1
Xdom_b1 dom_bm s_enable vdrv 0 sg13g2_inv_1
Xdom_b2 dom_b dom_bm vdrv 0 sg13g2_inv_1
Xdom dom_clk dom_a dom_b dom_y vdom 0 dom_and2_x1
Xdom_lc1 dom_lcm s_clock vdrv 0 sg13g2_inv_1
Xdom_lc2 dom_lclk dom_lcm vdrv 0 sg13g2_inv_1
Xdom_l1 dom_lclk dom_y vdrv dom_l1 vdrv 0 dom_and2_x1
Xdom_l2 dom_lclk dom_y vdrv dom_l2 vdrv 0 dom_and2_x1
Xdom_l3 dom_lclk dom_y vdrv dom_l3 vdrv 0 dom_and2_x1
Xdom_l4 dom_lclk dom_y vdrv dom_l4 vdrv 0 dom_and2_x1

Xkand_a1 kand_am s_data vdrv 0 sg13g2_inv_1
Xkand_a2 kand_a kand_am vdrv 0 sg13g2_inv_1
Xkand_b1 kand_bm s_enable vdrv 0 sg13g2_inv_1
Xkand_b2 kand_b kand_bm vdrv 0 sg13g2_inv_1
Xkand kand_x kand_a kand_b vkand 0 sg13g2_and2_1
Xkand_l1 kand_l1 kand_x vdrv vdrv 0 sg13g2_and2_1
Xkand_l2 kand_l2 kand_x vdrv vdrv 0 sg13g2_and2_1
Xkand_l3 kand_l3 kand_x vdrv vdrv 0 sg13g2_and2_1
Xkand_l4 kand_l4 kand_x vdrv vdrv 0 sg13g2_and2_1

* dom_or2_x1 against sg13g2_or2_1
* As for dom_and2_x1, with B held low for both cells, so that A alone moves the output.
Xdor_c1 dor_cm s_clock vdrv 0 sg13g2_inv_1
Xdor_c2 dor_clk dor_cm vdrv 0 sg13g2_inv_1
Xdor_a1 dor_am s_data vdrv 0 sg13g2_inv_1
Xdor_a2 dor_a dor_am vdrv 0 sg13g2_inv_1
Xdor dor_clk dor_a 0 dor_y vdor 0 dom_or2_x1
Xdor_lc1 dor_lcm s_clock vdrv 0 sg13g2_inv_1
Xdor_lc2 dor_lclk dor_lcm vdrv 0 sg13g2_inv_1
Xdor_l1 dor_lclk dor_y 0 dor_l1 vdrv 0 dom_or2_x1
Xdor_l2 dor_lclk dor_y 0 dor_l2 vdrv 0 dom_or2_x1
Xdor_l3 dor_lclk dor_y 0 dor_l3 vdrv 0 dom_or2_x1
Xdor_l4 dor_lclk dor_y 0 dor_l4 vdrv 0 dom_or2_x1

Xkor_a1 kor_am s_data vdrv 0 sg13g2_inv_1
Xkor_a2 kor_a kor_am vdrv 0 sg13g2_inv_1
Xkor kor_x kor_a 0 vkor 0 sg13g2_or2_1
Xkor_l1 kor_l1 kor_x 0 vdrv 0 sg13g2_or2_1
Xkor_l2 kor_l2 kor_x 0 vdrv 0 sg13g2_or2_1
Xkor_l3 kor_l3 kor_x 0 vdrv 0 sg13g2_or2_1
Xkor_l4 kor_l4 kor_x 0 vdrv 0 sg13g2_or2_1

* dom_and3_x1 against sg13g2_and3_1
* As for dom_and2_x1: A rises with B and C high from one enable chain.
Xda3_c1 da3_cm s_clock vdrv 0 sg13g2_inv_1
Xda3_c2 da3_clk da3_cm vdrv 0 sg13g2_inv_1
Xda3_a1 da3_am s_data vdrv 0 sg13g2_inv_1
Xda3_a2 da3_a da3_am vdrv 0 sg13g2_inv_1
Xda3_e1 da3_em s_enable vdrv 0 sg13g2_inv_1
Xda3_e2 da3_e da3_em vdrv 0 sg13g2_inv_1
Xda3 da3_clk da3_a da3_e da3_e da3_y vda3 0 dom_and3_x1
Xda3_lc1 da3_lcm s_clock vdrv 0 sg13g2_inv_1
Xda3_lc2 da3_lclk da3_lcm vdrv 0 sg13g2_inv_1
Xda3_l1 da3_lclk da3_y vdrv vdrv da3_l1 vdrv 0 dom_and3_x1
Xda3_l2 da3_lclk da3_y vdrv vdrv da3_l2 vdrv 0 dom_and3_x1
Xda3_l3 da3_lclk da3_y vdrv vdrv da3_l3 vdrv 0 dom_and3_x1
Xda3_l4 da3_lclk da3_y vdrv vdrv da3_l4 vdrv 0 dom_and3_x1

Xka3_a1 ka3_am s_data vdrv 0 sg13g2_inv_1
Xka3_a2 ka3_a ka3_am vdrv 0 sg13g2_inv_1
Xka3_e1 ka3_em s_enable vdrv 0 sg13g2_inv_1
Xka3_e2 ka3_e ka3_em vdrv 0 sg13g2_inv_1
Xka3 ka3_x ka3_a ka3_e ka3_e vka3 0 sg13g2_and3_1
Xka3_l1 ka3_l1 ka3_x vdrv vdrv vdrv 0 sg13g2_and3_1
Xka3_l2 ka3_l2 ka3_x vdrv vdrv vdrv 0 sg13g2_and3_1
Xka3_l3 ka3_l3 ka3_x vdrv vdrv vdrv 0 sg13g2_and3_1
Xka3_l4 ka3_l4 ka3_x vdrv vdrv vdrv 0 sg13g2_and3_1

* dom_and4_x1 against sg13g2_and4_1
* As for dom_and2_x1: A, next to dyn, rises with B, C and D high from one enable chain, which
* falls at 4.5 ns for both cells.
Xda4_c1 da4_cm s_clock vdrv 0 sg13g2_inv_1
Xda4_c2 da4_clk da4_cm vdrv 0 sg13g2_inv_1
Xda4_a1 da4_am s_data vdrv 0 sg13g2_inv_1
Xda4_a2 da4_a da4_am vdrv 0 sg13g2_inv_1
Xda4_e1 da4_em s_enable vdrv 0 sg13g2_inv_1
Xda4_e2 da4_e da4_em vdrv 0 sg13g2_inv_1
Xda4 da4_clk da4_a da4_e da4_e da4_e da4_y vda4 0 dom_and4_x1
Xda4_lc1 da4_lcm s_clock vdrv 0 sg13g2_inv_1
Xda4_lc2 da4_lclk da4_lcm vdrv 0 sg13g2_inv_1
Xda4_l1 da4_lclk da4_y vdrv vdrv vdrv da4_l1 vdrv 0 dom_and4_x1
Xda4_l2 da4_lclk da4_y vdrv vdrv vdrv da4_l2 vdrv 0 dom_and4_x1
Xda4_l3 da4_lclk da4_y vdrv vdrv vdrv da4_l3 vdrv 0 dom_and4_x1
Xda4_l4 da4_lclk da4_y vdrv vdrv vdrv da4_l4 vdrv 0 dom_and4_x1

Xka4_a1 ka4_am s_data vdrv 0 sg13g2_inv_1
Xka4_a2 ka4_a ka4_am vdrv 0 sg13g2_inv_1
Xka4_e1 ka4_em s_enable vdrv 0 sg13g2_inv_1
Xka4_e2 ka4_e ka4_em vdrv 0 sg13g2_inv_1
Xka4 ka4_x ka4_a ka4_e ka4_e ka4_e vka4 0 sg13g2_and4_1
Xka4_l1 ka4_l1 ka4_x vdrv vdrv vdrv vdrv 0 sg13g2_and4_1
Xka4_l2 ka4_l2 ka4_x vdrv vdrv vdrv vdrv 0 sg13g2_and4_1
Xka4_l3 ka4_l3 ka4_x vdrv vdrv vdrv vdrv 0 sg13g2_and4_1
Xka4_l4 ka4_l4 ka4_x vdrv vdrv vdrv vdrv 0 sg13g2_and4_1

* dom_or4_x1 against sg13g2_or4_1
* As for dom_or2_x1, with B, C and D held low for both cells.
Xdo4_c1 do4_cm s_clock vdrv 0 sg13g2_inv_1
Xdo4_c2 do4_clk do4_cm vdrv 0 sg13g2_inv_1
Xdo4_a1 do4_am s_data vdrv 0 sg13g2_inv_1
Xdo4_a2 do4_a do4_am vdrv 0 sg13g2_inv_1
Xdo4 do4_clk do4_a 0 0 0 do4_y vdo4 0 dom_or4_x1
Xdo4_lc1 do4_lcm s_clock vdrv 0 sg13g2_inv_1
Xdo4_lc2 do4_lclk do4_lcm vdrv 0 sg13g2_inv_1
Xdo4_l1 do4_lclk do4_y 0 0 0 do4_l1 vdrv 0 dom_or4_x1
Xdo4_l2 do4_lclk do4_y 0 0 0 do4_l2 vdrv 0 dom_or4_x1
Xdo4_l3 do4_lclk do4_y 0 0 0 do4_l3 vdrv 0 dom_or4_x1
Xdo4_l4 do4_lclk do4_y 0 0 0 do4_l4 vdrv 0 dom_or4_x1

Xko4_a1 ko4_am s_data vdrv 0 sg13g2_inv_1
Xko4_a2 ko4_a ko4_am vdrv 0 sg13g2_inv_1
Xko4 ko4_x ko4_a 0 0 0 vko4 0 sg13g2_or4_1
Xko4_l1 ko4_l1 ko4_x 0 0 0 vdrv 0 sg13g2_or4_1
Xko4_l2 ko4_l2 ko4_x 0 0 0 vdrv 0 sg13g2_or4_1
Xko4_l3 ko4_l3 ko4_x 0 0 0 vdrv 0 sg13g2_or4_1
Xko4_l4 ko4_l4 ko4_x 0 0 0 vdrv 0 sg13g2_or4_1

* dom_ao22_x1 against sg13g2_a22oi_1 followed by sg13g2_inv_1
* A1 rises with A2 high from the enable chain and B1, B2 low, for both. The kit pair shares one
* supply, and each pair of the kit's load is the same a22oi and inverter, entered at A1.
Xdao_c1 dao_cm s_clock vdrv 0 sg13g2_inv_1
Xdao_c2 dao_clk dao_cm vdrv 0 sg13g2_inv_1
Xdao_a1 dao_am s_data vdrv 0 sg13g2_inv_1
Xdao_a2 dao_a dao_am vdrv 0 sg13g2_inv_1
Xdao_e1 dao_em s_enable vdrv 0 sg13g2_inv_1
Xdao_e2 dao_e dao_em vdrv 0 sg13g2_inv_1
Xdao dao_clk dao_a dao_e 0 0 dao_y vdao 0 dom_ao22_x1
Xdao_lc1 dao_lcm s_clock vdrv 0 sg13g2_inv_1
Xdao_lc2 dao_lclk dao_lcm vdrv 0 sg13g2_inv_1
Xdao_l1 dao_lclk dao_y vdrv 0 0 dao_l1 vdrv 0 dom_ao22_x1
Xdao_l2 dao_lclk dao_y vdrv 0 0 dao_l2 vdrv 0 dom_ao22_x1
Xdao_l3 dao_lclk dao_y vdrv 0 0 dao_l3 vdrv 0 dom_ao22_x1
Xdao_l4 dao_lclk dao_y vdrv 0 0 dao_l4 vdrv 0 dom_ao22_x1

Xkao_a1 kao_am s_data vdrv 0 sg13g2_inv_1
Xkao_a2 kao_a kao_am vdrv 0 sg13g2_inv_1
Xkao_e1 kao_em s_enable vdrv 0 sg13g2_inv_1
Xkao_e2 kao_e kao_em vdrv 0 sg13g2_inv_1
Xkao kao_n kao_a kao_e 0 0 vkao 0 sg13g2_a22oi_1
Xkao_i kao_x kao_n vkao 0 sg13g2_inv_1
Xkao_l1 kao_l1n kao_x vdrv 0 0 vdrv 0 sg13g2_a22oi_1
Xkao_l1i kao_l1 kao_l1n vdrv 0 sg13g2_inv_1
Xkao_l2 kao_l2n kao_x vdrv 0 0 vdrv 0 sg13g2_a22oi_1
Xkao_l2i kao_l2 kao_l2n vdrv 0 sg13g2_inv_1
Xkao_l3 kao_l3n kao_x vdrv 0 0 vdrv 0 sg13g2_a22oi_1
Xkao_l3i kao_l3 kao_l3n vdrv 0 sg13g2_inv_1
Xkao_l4 kao_l4n kao_x vdrv 0 0 vdrv 0 sg13g2_a22oi_1
Xkao_l4i kao_l4 kao_l4n vdrv 0 sg13g2_inv_1

* kit reference: sg13g2_inv_1 at the Liberty point of 96.6 ps input slew and 23.4 fF
* A kit inverter's rising edge is about a third slower than its falling edge at one load, so
* each arc has a stage of its own, whose driving inverter is loaded to bring that arc's input
* edge close to 96.6 ps (20 % to 80 %) at tt.
Xrefr_d1 refr_m s_ref vdrv 0 sg13g2_inv_1
Xrefr_d2 refr_a refr_m vdrv 0 sg13g2_inv_1
Cref_rise_slew refr_a 0 27.4f
Xrefr refr_y refr_a vref 0 sg13g2_inv_1
Cref_rise_load refr_y 0 23.4f

Xreff_d1 reff_m s_ref vdrv 0 sg13g2_inv_1
Xreff_d2 reff_a reff_m vdrv 0 sg13g2_inv_1
Cref_fall_slew reff_a 0 19.5f
Xreff reff_y reff_a vref 0 sg13g2_inv_1
Cref_fall_load reff_y 0 23.4f

.control
set num_threads=1
.endc

.tran 1p 9.5n 0 2p

* inv_x1 pair: A rises near 1 ns and falls near 3 ns
.meas tran inv_x1_fall trig v(inv_a) val=half rise=1 td=0.5n targ v(inv_y) val=half fall=1 td=0.5n
.meas tran inv_x1_rise trig v(inv_a) val=half fall=1 td=0.5n targ v(inv_y) val=half rise=1 td=0.5n
.meas tran kinv_fall trig v(kinv_a) val=half rise=1 td=0.5n targ v(kinv_y) val=half fall=1 td=0.5n
.meas tran kinv_rise trig v(kinv_a) val=half fall=1 td=0.5n targ v(kinv_y) val=half rise=1 td=0.5n
.meas tran inv_x1_charge integ i(Vinv) from=0.5n to=5n
.meas tran kinv_charge integ i(Vkinv) from=0.5n to=5n
.meas tran inv_x1_delay_ps param='max(inv_x1_fall, inv_x1_rise)*1e12'
.meas tran sg13g2_inv_1_delay_ps param='max(kinv_fall, kinv_rise)*1e12'
.meas tran inv_x1_energy_fj param='-vdd*inv_x1_charge*1e15'
.meas tran sg13g2_inv_1_energy_fj param='-vdd*kinv_charge*1e15'
.meas tran inv_x1_delay_ratio param='inv_x1_delay_ps/sg13g2_inv_1_delay_ps'
.meas tran inv_x1_energy_ratio param='inv_x1_energy_fj/sg13g2_inv_1_energy_fj'

* buf_x2 pair
.meas tran buf_x2_rise trig v(buf_a) val=half rise=1 td=0.5n targ v(buf_x) val=half rise=1 td=0.5n
.meas tran buf_x2_fall trig v(buf_a) val=half fall=1 td=0.5n targ v(buf_x) val=half fall=1 td=0.5n
.meas tran kbuf_rise trig v(kbuf_a) val=half rise=1 td=0.5n targ v(kbuf_x) val=half rise=1 td=0.5n
.meas tran kbuf_fall trig v(kbuf_a) val=half fall=1 td=0.5n targ v(kbuf_x) val=half fall=1 td=0.5n
.meas tran buf_x2_charge integ i(Vbuf) from=0.5n to=5n
.meas tran kbuf_charge integ i(Vkbuf) from=0.5n to=5n
.meas tran buf_x2_delay_ps param='max(buf_x2_rise, buf_x2_fall)*1e12'
.meas tran sg13g2_buf_2_delay_ps param='max(kbuf_rise, kbuf_fall)*1e12'
.meas tran buf_x2_energy_fj param='-vdd*buf_x2_charge*1e15'
.meas tran sg13g2_buf_2_energy_fj param='-vdd*kbuf_charge*1e15'
.meas tran buf_x2_delay_ratio param='buf_x2_delay_ps/sg13g2_buf_2_delay_ps'
.meas tran buf_x2_energy_ratio param='buf_x2_energy_fj/sg13g2_buf_2_energy_fj'

* dom_and2_x1 pair: evaluate edge of ours, worse edge of the kit's
.meas tran dom_eval trig v(dom_a) val=half rise=1 td=1.75n targ v(dom_y) val=half rise=1 td=1.75n
.meas tran kand_rise trig v(kand_a) val=half rise=1 td=1.75n targ v(kand_x) val=half rise=1 td=1.75n
.meas tran kand_fall trig v(kand_a) val=half fall=1 td=1.75n targ v(kand_x) val=half fall=1 td=1.75n
.meas tran dom_charge integ i(Vdom) from=1.75n to=4.25n
.meas tran kand_charge integ i(Vkand) from=1.75n to=4.25n
.meas tran dom_and2_x1_delay_ps param='dom_eval*1e12'
.meas tran sg13g2_and2_1_delay_ps param='max(kand_rise, kand_fall)*1e12'
.meas tran dom_and2_x1_energy_fj param='-vdd*dom_charge*1e15'
.meas tran sg13g2_and2_1_energy_fj param='-vdd*kand_charge*1e15'
.meas tran dom_and2_x1_delay_ratio param='dom_and2_x1_delay_ps/sg13g2_and2_1_delay_ps'

* dom_or2_x1 pair
.meas tran dor_eval trig v(dor_a) val=half rise=1 td=1.75n targ v(dor_y) val=half rise=1 td=1.75n
.meas tran kor_rise trig v(kor_a) val=half rise=1 td=1.75n targ v(kor_x) val=half rise=1 td=1.75n
.meas tran kor_fall trig v(kor_a) val=half fall=1 td=1.75n targ v(kor_x) val=half fall=1 td=1.75n
.meas tran dor_charge integ i(Vdor) from=1.75n to=4.25n
.meas tran kor_charge integ i(Vkor) from=1.75n to=4.25n
.meas tran dom_or2_x1_delay_ps param='dor_eval*1e12'
.meas tran sg13g2_or2_1_delay_ps param='max(kor_rise, kor_fall)*1e12'
.meas tran dom_or2_x1_energy_fj param='-vdd*dor_charge*1e15'
.meas tran sg13g2_or2_1_energy_fj param='-vdd*kor_charge*1e15'
.meas tran dom_or2_x1_delay_ratio param='dom_or2_x1_delay_ps/sg13g2_or2_1_delay_ps'

* dom_and3_x1 pair
.meas tran da3_eval trig v(da3_a) val=half rise=1 td=1.75n targ v(da3_y) val=half rise=1 td=1.75n
.meas tran ka3_rise trig v(ka3_a) val=half rise=1 td=1.75n targ v(ka3_x) val=half rise=1 td=1.75n
.meas tran ka3_fall trig v(ka3_a) val=half fall=1 td=1.75n targ v(ka3_x) val=half fall=1 td=1.75n
.meas tran da3_charge integ i(Vda3) from=1.75n to=4.25n
.meas tran ka3_charge integ i(Vka3) from=1.75n to=4.25n
.meas tran dom_and3_x1_delay_ps param='da3_eval*1e12'
.meas tran sg13g2_and3_1_delay_ps param='max(ka3_rise, ka3_fall)*1e12'
.meas tran dom_and3_x1_energy_fj param='-vdd*da3_charge*1e15'
.meas tran sg13g2_and3_1_energy_fj param='-vdd*ka3_charge*1e15'
.meas tran dom_and3_x1_delay_ratio param='dom_and3_x1_delay_ps/sg13g2_and3_1_delay_ps'

* dom_and4_x1 pair
.meas tran da4_eval trig v(da4_a) val=half rise=1 td=1.75n targ v(da4_y) val=half rise=1 td=1.75n
.meas tran ka4_rise trig v(ka4_a) val=half rise=1 td=1.75n targ v(ka4_x) val=half rise=1 td=1.75n
.meas tran ka4_fall trig v(ka4_a) val=half fall=1 td=1.75n targ v(ka4_x) val=half fall=1 td=1.75n
.meas tran da4_charge integ i(Vda4) from=1.75n to=4.25n
.meas tran ka4_charge integ i(Vka4) from=1.75n to=4.25n
.meas tran dom_and4_x1_delay_ps param='da4_eval*1e12'
.meas tran sg13g2_and4_1_delay_ps param='max(ka4_rise, ka4_fall)*1e12'
.meas tran dom_and4_x1_energy_fj param='-vdd*da4_charge*1e15'
.meas tran sg13g2_and4_1_energy_fj param='-vdd*ka4_charge*1e15'
.meas tran dom_and4_x1_delay_ratio param='dom_and4_x1_delay_ps/sg13g2_and4_1_delay_ps'

* dom_or4_x1 pair
.meas tran do4_eval trig v(do4_a) val=half rise=1 td=1.75n targ v(do4_y) val=half rise=1 td=1.75n
.meas tran ko4_rise trig v(ko4_a) val=half rise=1 td=1.75n targ v(ko4_x) val=half rise=1 td=1.75n
.meas tran ko4_fall trig v(ko4_a) val=half fall=1 td=1.75n targ v(ko4_x) val=half fall=1 td=1.75n
.meas tran do4_charge integ i(Vdo4) from=1.75n to=4.25n
.meas tran ko4_charge integ i(Vko4) from=1.75n to=4.25n
.meas tran dom_or4_x1_delay_ps param='do4_eval*1e12'
.meas tran sg13g2_or4_1_delay_ps param='max(ko4_rise, ko4_fall)*1e12'
.meas tran dom_or4_x1_energy_fj param='-vdd*do4_charge*1e15'
.meas tran sg13g2_or4_1_energy_fj param='-vdd*ko4_charge*1e15'
.meas tran dom_or4_x1_delay_ratio param='dom_or4_x1_delay_ps/sg13g2_or4_1_delay_ps'

* dom_ao22_x1 pair: the kit's delay runs from A1 through the a22oi and the inverter to X
.meas tran dao_eval trig v(dao_a) val=half rise=1 td=1.75n targ v(dao_y) val=half rise=1 td=1.75n
.meas tran kao_rise trig v(kao_a) val=half rise=1 td=1.75n targ v(kao_x) val=half rise=1 td=1.75n
.meas tran kao_fall trig v(kao_a) val=half fall=1 td=1.75n targ v(kao_x) val=half fall=1 td=1.75n
.meas tran dao_charge integ i(Vdao) from=1.75n to=4.25n
.meas tran kao_charge integ i(Vkao) from=1.75n to=4.25n
.meas tran dom_ao22_x1_delay_ps param='dao_eval*1e12'
.meas tran sg13g2_a22oi_1_inv_delay_ps param='max(kao_rise, kao_fall)*1e12'
.meas tran dom_ao22_x1_energy_fj param='-vdd*dao_charge*1e15'
.meas tran sg13g2_a22oi_1_inv_energy_fj param='-vdd*kao_charge*1e15'
.meas tran dom_ao22_x1_delay_ratio param='dom_ao22_x1_delay_ps/sg13g2_a22oi_1_inv_delay_ps'

* clock energy over the idle cycle from 5.25 ns, CLK rising at 5.5 ns
.meas tran dom_idle_charge integ i(Vdom) from=5.25n to=9.25n
.meas tran dom_clock_charge integ i(Vclkpin) from=5.25n to=7n
.meas tran dom_and2_x1_clock_energy_fj param='(vdd*dom_clock_charge-vdd*dom_idle_charge)*1e15'

* kit reference stages, each slew named by the output edge of its arc
.meas tran ref_rise trig v(refr_a) val=half fall=1 td=0.5n targ v(refr_y) val=half rise=1 td=0.5n
.meas tran ref_fall trig v(reff_a) val=half rise=1 td=0.5n targ v(reff_y) val=half fall=1 td=0.5n
.meas tran ref_slew_rise trig v(refr_a) val=slew_high fall=1 td=0.5n targ v(refr_a) val=slew_low fall=1 td=0.5n
.meas tran ref_slew_fall trig v(reff_a) val=slew_low rise=1 td=0.5n targ v(reff_a) val=slew_high rise=1 td=0.5n
.meas tran ref_inv_rise_ps param='ref_rise*1e12'
.meas tran ref_inv_fall_ps param='ref_fall*1e12'
.meas tran ref_inv_slew_rise_ps param='ref_slew_rise*1e12'
.meas tran ref_inv_slew_fall_ps param='ref_slew_fall*1e12'

.end
