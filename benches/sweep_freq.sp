* =============================================================================
* sweep_freq.sp   RSSI staircase at 8, 10 and 12 MHz
* =============================================================================
.include fixture.spice
.options num_threads=1

vsup   vdd 0 {vdd}

* ---- staircase of levels, -75 to -15 dBm in 5 dB steps ----------------------
* Each level holds 10 us (the first 12 us) and is read over its last 1 us, a
* whole number of periods at all three frequencies. The schedule is repeated in
* meas/benches.py and checked against the tone.
vamp   amp 0 pwl(
+     0.0u 5.6234e-05    12.0u 5.6234e-05    12.1u 1.0000e-04
+    22.0u 1.0000e-04    22.1u 1.7783e-04    32.0u 1.7783e-04
+    32.1u 3.1623e-04    42.0u 3.1623e-04    42.1u 5.6234e-04
+    52.0u 5.6234e-04    52.1u 1.0000e-03    62.0u 1.0000e-03
+    62.1u 1.7783e-03    72.0u 1.7783e-03    72.1u 3.1623e-03
+    82.0u 3.1623e-03    82.1u 5.6234e-03    92.0u 5.6234e-03
+    92.1u 1.0000e-02   102.0u 1.0000e-02   102.1u 1.7783e-02
+   112.0u 1.7783e-02   112.1u 3.1623e-02   122.0u 3.1623e-02
+   122.1u 5.6234e-02   132.0u 5.6234e-02 )

* ---- tone in MHz, set by the control section ---------------------------------
vmhz   mhz 0 dc 10

* ---- tone with a raised-cosine start -----------------------------------------
bemf   emf  0 v = v(amp)*(time < 0.5u ? 0.5*(1 - cos(pi*time/0.5u)) : 1)
+             * sin(2*pi*1e6*v(mhz)*time)

.control
option klu

* ---- one staircase a frequency, 10 MHz first ---------------------------------
* The sweep's 2 ns step limit still gives about 40 points a period at 12 MHz.
save v(rssi) v(emf)
foreach freq_mhz 10 8 12
  alter vmhz dc = $freq_mhz
  tran 0.5n 132u 0 2n
  write sweep_freq_{$freq_mhz}.raw v(rssi) v(emf)
  destroy all
end
.endc
.end
