* =============================================================================
* fixture.spice   source, loads and IP for the chain testbenches
* =============================================================================
* The deck defines node emf (the open-circuit differential EMF of the source)
* and the supply node vdd.
.include ../cells/rssi_top.spice

* ---- bench reference current, on its own supply -----------------------------
vbench vbench 0 {vdd}
iref   vbench iref 10u

* ---- 50 ohm differential source ---------------------------------------------
bsrcp  srcp 0 v =  0.5*v(emf)
bsrcn  srcn 0 v = -0.5*v(emf)
rsrcp  srcp inp 25
rsrcn  srcn inn 25

* ---- slicer inputs and ADC input --------------------------------------------
xslp   0 limp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsln   0 limn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cslp   limp 0 20f
csln   limn 0 20f
cadc   rssi 0 1p

* ---- IP ---------------------------------------------------------------------
xdut   vdd 0 inp inn limp limn rssi iref rssi_top
