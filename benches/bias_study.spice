* bias cell as first sized in the schematic study; the drawn cell's build/lvs/bias.spice adds dummies and separators, takes its injector to vss and not na, and has a 1.2 pF Miller capacitor in place of 0.6 pF, and its I_L and ladder span lie within 0.02% of these at tt, slow_cold and fast_hot
.subckt bias top bottom vref vb vdd vss
xm1 nac na vss vss sg13_hv_nmos w=40u l=2u ng=4
xm2 nbc na ns vss sg13_hv_nmos w=320u l=2u ng=32
xr0 ns r1 vss rppd w=0.8u l=77u
xr1 r1 r2 vss rppd w=0.8u l=77u
xr2 r2 r3 vss rppd w=0.8u l=77u
xr3 r3 r4 vss rppd w=0.8u l=77u
xr4 r4 r5 vss rppd w=0.8u l=77u
xr5 r5 r6 vss rppd w=0.8u l=77u
xr6 r6 r7 vss rppd w=0.8u l=77u
xr7 r7 r8 vss rppd w=0.8u l=77u
xr8 r8 r9 vss rppd w=0.8u l=77u
xr9 r9 r10 vss rppd w=0.8u l=77u
xr10 r10 r11 vss rppd w=0.8u l=77u
xr11 r11 r12 vss rppd w=0.8u l=77u
xr12 r12 r13 vss rppd w=0.8u l=77u
xr13 r13 vss vss rppd w=0.8u l=77u
xp1 na pb vdd vdd sg13_hv_pmos w=8u l=4u ng=4
xp2 pb pb vdd vdd sg13_hv_pmos w=8u l=4u ng=4
xpl top pb vdd vdd sg13_hv_pmos w=16u l=4u ng=8
xpv vb pb vdd vdd sg13_hv_pmos w=8u l=4u ng=4
xnv vb vb vss vss sg13_hv_nmos w=10u l=4u ng=1
xs0 q1 pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xs1 q2 pb q1 vdd sg13_hv_pmos w=2u l=4u ng=1
xs2 q3 pb q2 vdd sg13_hv_pmos w=2u l=4u ng=1
xs3 q4 pb q3 vdd sg13_hv_pmos w=2u l=4u ng=1
xs4 q5 pb q4 vdd sg13_hv_pmos w=2u l=4u ng=1
xs5 q6 pb q5 vdd sg13_hv_pmos w=2u l=4u ng=1
xs6 q7 pb q6 vdd sg13_hv_pmos w=2u l=4u ng=1
xs7 q8 pb q7 vdd sg13_hv_pmos w=2u l=4u ng=1
xs8 q9 pb q8 vdd sg13_hv_pmos w=2u l=4u ng=1
xs9 vref pb q9 vdd sg13_hv_pmos w=2u l=4u ng=1
xrep vref vref vss vss sg13_hv_nmos w=10u l=4u ng=1
xmc pb vcas nbc vss sg13_hv_nmos w=80.0u l=2.0u ng=8
xmc1 na vcas nac vss sg13_hv_nmos w=10.0u l=2.0u ng=1
xpc vcas pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xvc vcas vcas vss vss sg13_hv_nmos w=0.5u l=10.0u ng=1
xc0 c1 c1 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
xc1 c2 c2 c1 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xc2 st st c2 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xsb st na vss vss sg13_hv_nmos w=20u l=2u ng=2
xsi pb st na vss sg13_hv_nmos w=1u l=1u ng=1
xpt ft pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xpa g vref ft vdd sg13_hv_pmos w=2u l=2u ng=1
xpb fd bottom ft vdd sg13_hv_pmos w=2u l=2u ng=1
xna g fd vss vss sg13_hv_nmos w=10u l=4u ng=1
xnb fd fd vss vss sg13_hv_nmos w=10u l=4u ng=1
xns bottom g vss vss sg13_hv_nmos w=80u l=4u ng=8
xcc g bottom cap_cmim w=20.0u l=20.0u
.ends
.subckt ladder_segment a b vss
Xr a b vss rppd w=0.8u l=77u
.ends
