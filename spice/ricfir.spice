* ============================================================================
* ricfir.spice: the IP, RF DAC core with the RF VGA at its output
* ============================================================================

.include ricfir_core.spice

.subckt ricfir vdd vdd_rf vss lo_p lo_n clk sw_p0 sw_p1 sw_p2 sw_p3 sw_p4 sw_p5 sw_p6 sw_p7
+ sw_p8 sw_p9 sw_p10 sw_p11 sw_p12 sw_p13 sw_p14 sw_p15 sw_p16 sw_p17 sw_p18 sw_p19 sw_n0 sw_n1
+ sw_n2 sw_n3 sw_n4 sw_n5 sw_n6 sw_n7 sw_n8 sw_n9 sw_n10 sw_n11 sw_n12 sw_n13 sw_n14 sw_n15 sw_n16
+ sw_n17 sw_n18 sw_n19 sw_d0 sw_d1 sw_d2 sw_d3 sw_d4 sw_d5 sw_d6 sw_d7 sw_d8 sw_d9 sw_d10 sw_d11
+ sw_d12 sw_d13 sw_d14 sw_d15 sw_d16 sw_d17 sw_d18 sw_d19 tune1 tune0 tune_rf1 tune_rf0
+ vga_code3 vga_code2 vga_code1 vga_code0 out_p out_n vss_array

* RF DAC
* Its tank is loaded on chip by the VGA's 100 ohm input load.
xcore vdd vss lo_p lo_n clk sw_p0 sw_p1 sw_p2 sw_p3 sw_p4 sw_p5 sw_p6 sw_p7 sw_p8 sw_p9 sw_p10
+ sw_p11 sw_p12 sw_p13 sw_p14 sw_p15 sw_p16 sw_p17 sw_p18 sw_p19 sw_n0 sw_n1 sw_n2 sw_n3 sw_n4
+ sw_n5 sw_n6 sw_n7 sw_n8 sw_n9 sw_n10 sw_n11 sw_n12 sw_n13 sw_n14 sw_n15 sw_n16 sw_n17 sw_n18
+ sw_n19 sw_d0 sw_d1 sw_d2 sw_d3 sw_d4 sw_d5 sw_d6 sw_d7 sw_d8 sw_d9 sw_d10 sw_d11 sw_d12 sw_d13
+ sw_d14 sw_d15 sw_d16 sw_d17 sw_d18 sw_d19 tune1 tune0 dac_p dac_n vss_array ivga ricfir_core

* RF VGA and its output tank
xvga vdd_rf vss dac_p dac_n out_p out_n vga_code3 vga_code2 vga_code1 vga_code0 ivga vga
xtank_rf vdd_rf out_p out_n tune_rf1 tune_rf0 vss tank
.ends ricfir
