Kelbal wake-up from power-down
.include fixture.spice
.include ../spice/hybrid_coil.spice
.include ../spice/balance_core.spice
.include ../spice/kelbal_pads.spice
.include ../spice/kelbal.spice
.include ../build/seqflow/wake_seq_routed.spice
.include ../build/register/register.spice

* Hold the TX quiet, and start a -40 dBm antenna tone 350 ns after pd falls, so that its
* first window of one clock period ends before lna_en and its envelope at the output
* shows the gain settling. The tone is 77 times the clock (2.002 GHz), so that every
* clock period holds whole tone periods and the clock edges add the same to each
* period's amplitude. The tone alone holds the step near 65 ps, so it starts no earlier
* than its first window needs.
Vtx txs 0 0
Vant ants 0 dc 0 sin(0 6.325m 2.002e9 396.154n)

* Drive the clock at 26 MHz with 200 ps edges through 50 ohm
Vclk clks 0 pulse(0 {vdd} 5n 200p 200p {0.5/26e6-200p} {1/26e6})
Rclk clks clk 50

* Release reset, then pd 3 ns after the next rising clock edge
Vrst rsts 0 pwl(0 0 20n 0 20.2n {vdd})
Rrst rsts rst_n 1k
Vpd pds 0 pwl(0 {vdd} 46.154n {vdd} 46.354n 0)
Rpd pds pd 1k

* Set the balance codes near the 50 ohm null with the coarse banks at code 0 (R_BAL 600,
* C_BAL 16, C_ANT 16) through the register buffers
Vrb0 srb0 0 0
Rrb0 srb0 brb0 1k
Xreg_rb0 brb0 vss vss vdd vdd rb0 sky130_fd_sc_hd__buf_2
Vrb1 srb1 0 0
Rrb1 srb1 brb1 1k
Xreg_rb1 brb1 vss vss vdd vdd rb1 sky130_fd_sc_hd__buf_2
Vrb2 srb2 0 0
Rrb2 srb2 brb2 1k
Xreg_rb2 brb2 vss vss vdd vdd rb2 sky130_fd_sc_hd__buf_2
Vrb3 srb3 0 {vdd}
Rrb3 srb3 brb3 1k
Xreg_rb3 brb3 vss vss vdd vdd rb3 sky130_fd_sc_hd__buf_2
Vrb4 srb4 0 {vdd}
Rrb4 srb4 brb4 1k
Xreg_rb4 brb4 vss vss vdd vdd rb4 sky130_fd_sc_hd__buf_2
Vrb5 srb5 0 0
Rrb5 srb5 brb5 1k
Xreg_rb5 brb5 vss vss vdd vdd rb5 sky130_fd_sc_hd__buf_2
Vrb6 srb6 0 {vdd}
Rrb6 srb6 brb6 1k
Xreg_rb6 brb6 vss vss vdd vdd rb6 sky130_fd_sc_hd__buf_2
Vrb7 srb7 0 0
Rrb7 srb7 brb7 1k
Xreg_rb7 brb7 vss vss vdd vdd rb7 sky130_fd_sc_hd__buf_2
Vrb8 srb8 0 0
Rrb8 srb8 brb8 1k
Xreg_rb8 brb8 vss vss vdd vdd rb8 sky130_fd_sc_hd__buf_2
Vrb9 srb9 0 {vdd}
Rrb9 srb9 brb9 1k
Xreg_rb9 brb9 vss vss vdd vdd rb9 sky130_fd_sc_hd__buf_2
Vrb10 srb10 0 0
Rrb10 srb10 brb10 1k
Xreg_rb10 brb10 vss vss vdd vdd rb10 sky130_fd_sc_hd__buf_2
Vcb0 scb0 0 0
Rcb0 scb0 bcb0 1k
Xreg_cb0 bcb0 vss vss vdd vdd cb0 sky130_fd_sc_hd__buf_2
Vcb1 scb1 0 0
Rcb1 scb1 bcb1 1k
Xreg_cb1 bcb1 vss vss vdd vdd cb1 sky130_fd_sc_hd__buf_2
Vcb2 scb2 0 0
Rcb2 scb2 bcb2 1k
Xreg_cb2 bcb2 vss vss vdd vdd cb2 sky130_fd_sc_hd__buf_2
Vcb3 scb3 0 0
Rcb3 scb3 bcb3 1k
Xreg_cb3 bcb3 vss vss vdd vdd cb3 sky130_fd_sc_hd__buf_2
Vcb4 scb4 0 {vdd}
Rcb4 scb4 bcb4 1k
Xreg_cb4 bcb4 vss vss vdd vdd cb4 sky130_fd_sc_hd__buf_2
Vcbr0 scbr0 0 0
Rcbr0 scbr0 bcbr0 1k
Xreg_cbr0 bcbr0 vss vss vdd vdd cbr0 sky130_fd_sc_hd__buf_2
Vcbr1 scbr1 0 0
Rcbr1 scbr1 bcbr1 1k
Xreg_cbr1 bcbr1 vss vss vdd vdd cbr1 sky130_fd_sc_hd__buf_2
Vca0 sca0 0 0
Rca0 sca0 bca0 1k
Xreg_ca0 bca0 vss vss vdd vdd ca0 sky130_fd_sc_hd__buf_2
Vca1 sca1 0 0
Rca1 sca1 bca1 1k
Xreg_ca1 bca1 vss vss vdd vdd ca1 sky130_fd_sc_hd__buf_2
Vca2 sca2 0 0
Rca2 sca2 bca2 1k
Xreg_ca2 bca2 vss vss vdd vdd ca2 sky130_fd_sc_hd__buf_2
Vca3 sca3 0 0
Rca3 sca3 bca3 1k
Xreg_ca3 bca3 vss vss vdd vdd ca3 sky130_fd_sc_hd__buf_2
Vca4 sca4 0 {vdd}
Rca4 sca4 bca4 1k
Xreg_ca4 bca4 vss vss vdd vdd ca4 sky130_fd_sc_hd__buf_2
Vcar0 scar0 0 0
Rcar0 scar0 bcar0 1k
Xreg_car0 bcar0 vss vss vdd vdd car0 sky130_fd_sc_hd__buf_2
Vcar1 scar1 0 0
Rcar1 scar1 bcar1 1k
Xreg_car1 bcar1 vss vss vdd vdd car1 sky130_fd_sc_hd__buf_2
Vcar2 scar2 0 0
Rcar2 scar2 bcar2 1k
Xreg_car2 bcar2 vss vss vdd vdd car2 sky130_fd_sc_hd__buf_2

* Place the sequencer and the front end
Xseq clk rst_n pd bias_en lna_en ready vdd vss wake_seq
Xdut tx ant outp outn vdd vss bias_en lna_en
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 cb0 cb1 cb2 cb3 cb4 cbr0 cbr1
+ ca0 ca1 ca2 ca3 ca4 car0 car1 car2 kelbal

* Load ready with its estimated wire to the radio's logic
Cw_ready ready vss 20f

* Save the probes and run to 17 whole tone windows, three of them after ready
.save v(pd) v(bias_en) v(lna_en) v(ready) v(outp) v(outn)
+ @m.xdut.xbias.xpo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlna.xmt.msky130_fd_pr__nfet_01v8[id]
* Factor with KLU, which takes a third of Sparse's time on these 4000 equations
.option klu
.tran 1n 1050.1n

.control
run

* Write the waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(pd) v(bias_en) v(lna_en) v(ready) v(outp) v(outn)
+ @m.xdut.xbias.xpo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlna.xmt.msky130_fd_pr__nfet_01v8[id]
.endc
.end
