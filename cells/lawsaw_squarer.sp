* lawsaw_squarer: output squaring buffer (first cut v2, split-gate stage 1)
.subckt lawsaw_squarer VDD VSS ENA IN CLK
* enable inverter
xmen_n ENAB ENA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmen_p ENAB ENA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* stage 1: AC-coupled self-biased inverter, split gates
xccn IN GN cap_cmim w=11.5u l=11.5u
cbpn GN VSS 10f
xccp IN GP cap_cmim w=11.5u l=11.5u
cbpp GP VSS 10f
xrfn GN A VSS rhigh w=0.5u l=34u
xrup GN SP VSS rhigh w=0.5u l=136u
xrfp GP A VSS rhigh w=0.5u l=34u
xrdn GP VSS VSS rhigh w=0.5u l=136u
xsw SP ENAB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=6
xn1 A GN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
xp1 A GP SP VDD sg13_lv_pmos w=3u l=0.13u ng=3
xpd A ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* stage 2
xn2 B A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
xp2 B A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=6
* stage 3
xn3 CLK B VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10
xp3 CLK B VDD VDD sg13_lv_pmos w=15u l=0.13u ng=15
.ends lawsaw_squarer
