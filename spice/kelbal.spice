* Kelbal front end, top level
.subckt kelbal tx ant outp outn vdd vss bias_en lna_en
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 cb0 cb1 cb2 cb3 cb4 cbr0 cbr1
+ ca0 ca1 ca2 ca3 ca4 car0 car1 car2
Xcoil ant tx bal hybrid_coil
Xcore ant bal vss vdd rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 cb0 cb1 cb2 cb3 cb4
+ cbr0 cbr1 ca0 ca1 ca2 ca3 ca4 car0 car1 car2 balance_core
Xlna ant bal outp outn vdd vss lna_en iref lna
Xbias vdd vss bias_en iref bias

Xpads tx ant bal outp outn vdd vss kelbal_pads

* Estimated wire load between the bias and the LNA
Cw_iref iref vss 30f
.ends kelbal
