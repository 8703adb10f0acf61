* Balance network core
.subckt balance_core ant bal vss vdd rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10
+ cb0 cb1 cb2 cb3 cb4 cbr0 cbr1 ca0 ca1 ca2 ca3 ca4 car0 car1 car2
Xrbal bal vss vdd rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rbal
Xcbal bal vss vdd cb0 cb1 cb2 cb3 cb4 cbal
Xcbal_range bal vss vdd cbr0 cbr1 cbal_range
Xcant ant vss vdd ca0 ca1 ca2 ca3 ca4 cant
Xcant_range ant vss vdd car0 car1 car2 cant_range
.ends balance_core
