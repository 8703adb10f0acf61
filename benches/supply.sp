Kelbal supply current, active and powered down
.include fixture.spice
.include ../spice/hybrid_coil.spice
.include ../spice/balance_core.spice
.include ../spice/kelbal.spice
.include ../build/wake_seq/wake_seq.spice

* Hold the TX and antenna sources quiet
Vtx txs 0 0
Vant ants 0 0

* Drive the clock at 26 MHz with 200 ps edges through 50 ohm
Vclk clks 0 pulse(0 {vdd} 5n 200p 200p {0.5/26e6-200p} {1/26e6})
Rclk clks clk 50

* Release reset, then wake at 150 ns
* pd is the sum of the wake source and the sleep pulse, which the second run moves
* to 1.25 us so that the front end powers down from the active state.
Vrst rsts 0 pwl(0 0 100n 0 100.2n {vdd})
Rrst rsts rst_n 1k
Vwake pds sleeps pwl(0 {vdd} 150n {vdd} 150.2n 0)
Vsleep sleeps 0 pulse(0 {vdd} 1 200p 200p 1 2)
Rpd pds pd 1k

* Set the balance codes to mid scale (R_BAL 256, C_BAL 16, C_ANT 16) through 1 kohm
Vcode codes 0 {vdd}
Rrb0 rb0 0 1k
Rrb1 rb1 0 1k
Rrb2 rb2 0 1k
Rrb3 rb3 0 1k
Rrb4 rb4 0 1k
Rrb5 rb5 0 1k
Rrb6 rb6 0 1k
Rrb7 rb7 0 1k
Rrb8 rb8 codes 1k
Rcb0 cb0 0 1k
Rcb1 cb1 0 1k
Rcb2 cb2 0 1k
Rcb3 cb3 0 1k
Rcb4 cb4 codes 1k
Rca0 ca0 0 1k
Rca1 ca1 0 1k
Rca2 ca2 0 1k
Rca3 ca3 0 1k
Rca4 ca4 codes 1k

* Place the sequencer and the front end
Xseq clk rst_n pd bias_en lna_en ready vdd vss wake_seq
Xdut tx ant outp outn vdd vss bias_en lna_en
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 cb0 cb1 cb2 cb3 cb4 ca0 ca1 ca2 ca3 ca4 kelbal

* Load ready with its estimated wire to the radio's logic
Cw_ready ready vss 20f

.save v(pd) v(bias_en) v(ready) i(vsupply)

.control
set wr_singlescale
set wr_vecnames

* Run the active current with the step held to 0.25 ns, because at 1 ns the period
* averages of 8 mA wander by 0.1 uA, as large as the ring that they must show
tran 0.25n 2.2u
wrdata supply_active.txt v(pd) v(bias_en) v(ready) i(vsupply)
destroy all

* Power down at 1.25 us, after ready, and hold pd high for 2.05 us. At about 1 uA
* the 1 ns step leaves the averages well under the ring limit.
let high = @vsupply[dc]
alter @vsleep[pulse] = [ 0 $&high 1.25u 200p 200p 10u 20u ]
tran 1n 3.3u
wrdata supply_pd.txt v(pd) v(bias_en) v(ready) i(vsupply)
.endc
.end
