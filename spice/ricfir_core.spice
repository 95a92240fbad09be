* ============================================================================
* ricfir_core.spice: analog core of ricfir above the leaf cells
* ============================================================================

.include ricfir_units.spice

.subckt ricfir_core vdd vss lo_p lo_n clk sw_p0 sw_p1 sw_p2 sw_p3 sw_p4 sw_p5 sw_p6 sw_p7 sw_p8
+ sw_p9 sw_p10 sw_p11 sw_p12 sw_p13 sw_p14 sw_p15 sw_p16 sw_p17 sw_p18 sw_p19 sw_n0 sw_n1 sw_n2
+ sw_n3 sw_n4 sw_n5 sw_n6 sw_n7 sw_n8 sw_n9 sw_n10 sw_n11 sw_n12 sw_n13 sw_n14 sw_n15 sw_n16 sw_n17
+ sw_n18 sw_n19 sw_d0 sw_d1 sw_d2 sw_d3 sw_d4 sw_d5 sw_d6 sw_d7 sw_d8 sw_d9 sw_d10 sw_d11 sw_d12
+ sw_d13 sw_d14 sw_d15 sw_d16 sw_d17 sw_d18 sw_d19 tune1 tune0 out_p out_n vss_array ivga

* bias and current-source array
* The array returns through its own pin, vss_array, so that quad and switch
* ground currents never flow in the unit sources' common source. ivga is the
* VGA's reference, a mirror leg of the bias core.
xbias vdd vss vb vt vcm vq vsw ivga bias
xarray tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 vb vss_array csarray

* tap switches: tap k is array port d(k+1)
* A dumped tap splits its current between ifp and ifn, so the quad's current
* stays constant and its conversion gain does not follow the codes.
xsw0 vdd vss vsw clk sw_p0 sw_n0 sw_d0 tap0 ifp ifn ifswitch units={units0}
xsw1 vdd vss vsw clk sw_p1 sw_n1 sw_d1 tap1 ifp ifn ifswitch units={units1}
xsw2 vdd vss vsw clk sw_p2 sw_n2 sw_d2 tap2 ifp ifn ifswitch units={units2}
xsw3 vdd vss vsw clk sw_p3 sw_n3 sw_d3 tap3 ifp ifn ifswitch units={units3}
xsw4 vdd vss vsw clk sw_p4 sw_n4 sw_d4 tap4 ifp ifn ifswitch units={units4}
xsw5 vdd vss vsw clk sw_p5 sw_n5 sw_d5 tap5 ifp ifn ifswitch units={units5}
xsw6 vdd vss vsw clk sw_p6 sw_n6 sw_d6 tap6 ifp ifn ifswitch units={units6}
xsw7 vdd vss vsw clk sw_p7 sw_n7 sw_d7 tap7 ifp ifn ifswitch units={units7}
xsw8 vdd vss vsw clk sw_p8 sw_n8 sw_d8 tap8 ifp ifn ifswitch units={units8}
xsw9 vdd vss vsw clk sw_p9 sw_n9 sw_d9 tap9 ifp ifn ifswitch units={units9}
xsw10 vdd vss vsw clk sw_p10 sw_n10 sw_d10 tap10 ifp ifn ifswitch units={units10}
xsw11 vdd vss vsw clk sw_p11 sw_n11 sw_d11 tap11 ifp ifn ifswitch units={units11}
xsw12 vdd vss vsw clk sw_p12 sw_n12 sw_d12 tap12 ifp ifn ifswitch units={units12}
xsw13 vdd vss vsw clk sw_p13 sw_n13 sw_d13 tap13 ifp ifn ifswitch units={units13}
xsw14 vdd vss vsw clk sw_p14 sw_n14 sw_d14 tap14 ifp ifn ifswitch units={units14}
xsw15 vdd vss vsw clk sw_p15 sw_n15 sw_d15 tap15 ifp ifn ifswitch units={units15}
xsw16 vdd vss vsw clk sw_p16 sw_n16 sw_d16 tap16 ifp ifn ifswitch units={units16}
xsw17 vdd vss vsw clk sw_p17 sw_n17 sw_d17 tap17 ifp ifn ifswitch units={units17}
xsw18 vdd vss vsw clk sw_p18 sw_n18 sw_d18 tap18 ifp ifn ifswitch units={units18}
xsw19 vdd vss vsw clk sw_p19 sw_n19 sw_d19 tap19 ifp ifn ifswitch units={units19}

* LO path, quad and tank
xlobuf vdd vss lo_p lo_n gate_p gate_n vt vcm vq lobuf
xquad ifp ifn gate_p gate_n out_p out_n vss vb vsw quad
xtank vdd out_p out_n tune1 tune0 vss tank
.ends ricfir_core
