* three parallel units (one drawn with drain and source swapped), a shorted dummy,
* a lone device, a resistor segment, a MIM and wire capacitance
.subckt cell vdd vss a b g
X0 a g t vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.4 ps=3 w=1.2 l=1.2
X1 t g a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=1.5 w=1.2 l=1.2
X2 a g t vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.4 ps=3 w=1.2 l=1.2
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4.5 l=0.4
X4 b g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2 as=0.3 ps=2 w=2 l=1
X5 t vss vss sky130_fd_pr__res_high_po_1p41 l=17.87
X6 a b sky130_fd_pr__cap_mim_m3_1 l=24.5 w=24.5
Cw0 a vss 1.5e-15
.ends cell
