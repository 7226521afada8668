# wenmere-rssi

wenmere-rssi is a 10 MHz IF limiting amplifier with a successive-detection logarithmic RSSI,
built on SKY130 with 1.8 V devices for the receiver of a 5.8 GHz electronic-toll on-board unit.
An LNA and eight AC-coupled gain stages amplify the IF into limiting without any offset loop,
ten full-wave transconductance rectifiers turn the signal at the chain input and each stage
output into a current, and a passive RC load sums the currents into the RSSI voltage. A mirror
bias fed by a 10 uA bench current sets every block. It works from 1.62 to 1.98 V and -40 to
85 C, from a 50 ohm differential source.

## 1 Block diagram

```
 inp/inn ─┬─ LNA ──┬── G1 ──┬── ... ──┬── G8 ──┬──► limp/limn (slicer)
          │ 15 dB  │ 10 dB  │         │        │
         tap      tap      tap       tap      tap      tap: 1.2 pF in series, 175 kohm to vb
          │        │        │         │        │
        RECT1    RECT2    RECT3  ... RECT9   RECT10
          └────────┴────────┴───┬─────┴────────┘
                                │ isum (each rectifier sources through a pfet_01v8_lvt mirror)
                      rssi_load (50 kohm with 10.8 pF, then 57 kohm with 1.8 pF) ──► rssi (ADC)
 iref 10 uA ──► rssi_bias ──► ib_lna, ib_g1..ib_g8, ib_r1..ib_r10, vb (buffered replica)
```

Each gain stage input is AC-coupled through cap_mim_m3_1 and self-biased to vb through the same
res_high_po, so no stage offset reaches the next. The design is described in
doc/architecture.rst.

## 2 Results

The table gives every row of the specification at each corner. Every figure comes from the
schematic of the whole IP (cells/rssi_top.spice with bias, chain and load, junction areas and
estimated wire loads) in ngspice, from `signoff sim signoff/rssi.toml BENCH --corner CORNER`,
run on 2026-12-20. No layout exists yet, so no figure is from an extracted netlist. The corners
are tt (1.8 V, 27 C), ss_hot_lorc and ss_hot_hirc (1.62 V, 85 C, low and high passives),
ss_cold_hirc (1.62 V, -40 C, high passives) and ff_cold_lorc (1.98 V, -40 C, low passives).

| Row | Testbench figure | Limit | tt | ss_hot_lorc | ss_hot_hirc | ss_cold_hirc | ff_cold_lorc |
|---|---|---|---|---|---|---|---|
| conformity, -70 to -20 dBm | sweep.err_db | at most 1.0 dB | 0.73 | 0.91 | 0.74 | 0.78 | 0.62 |
| function_tt | sweep.err_db | at most 1.0 dB | 0.73 | | | | |
| gain at 10 MHz | ac.gain_db | at least 80 dB | 91.6 | 86.7 | 93.2 | 94.6 | 88.0 |
| lower band edge | ac.f_low_mhz | at most 5 MHz | 1.88 | 2.48 | 1.46 | 1.56 | 2.48 |
| upper band edge | ac.f_high_mhz | at least 15 MHz | 35.3 | 42.0 | 30.2 | 31.4 | 42.5 |
| input noise at 10 MHz | noise.vn_nv | at most 9 nV/rtHz | 6.31 | 7.17 | 6.93 | 5.28 | 5.76 |
| offset, 30 samples | offset.dev_db | at most 1.0 dB | 1.94, missed | | | | |
| limiter spread | sweep.lim_var_db | at most 1.0 dB | 0.005 | 0.008 | 0.005 | 0.003 | 0.005 |
| supply current | idd.idd_ua | at most 800 uA | 698 | | | | |
| stability | ringdown.ring_mv | at most 10 mV | 0.00004 | 0.00003 | 0.0009 | 0.0004 | 0.00002 |
| start-up | startup.settle_us | at most 20 us | 8.2 | 7.4 | 10.2 | 9.5 | 6.3 |
| model agreement | model.agree_db | at most 1.0 dB | not built | | | | |
| conformity, -75 to -15 dBm (stretch) | sweep.err_wide_db | at most 1.0 dB | 1.65 | | | | |
| noise (stretch) | noise.vn_nv | at most 7 nV/rtHz | 6.31 | 7.17 | 6.93 | 5.28 | 5.76 |

err_db is taken from readings that carry the chain's noise. Devices are silent in a transient,
so the sweep runs on silent devices and lifts each reading by the input-referred noise power of
its own .noise run, on a detector that reads total power. This is an estimate from .noise. The
silent error (err_silent_db) is 0.18, 0.12, 0.12, 0.58 and 0.28 dB at the five corners. The
limited output stays between 526 and 749 mV of 10 MHz amplitude.

The offset row misses. Over 30 mismatch samples at tt (`signoff sim signoff/rssi.toml offset
--corner tt --samples 30`) the worst deviation at -60 dBm is 1.94 dB, four samples lie beyond
1 dB, and the sigma is 0.44 dB. The rectifier outputs match to about 1.6% of their step against a
budget of 0.5%, which dominates.

Two stretch rows miss: the wide conformity, where the noise puts the -75 dBm reading 2.4 dB
above the line at tt, and the 7 nV/rtHz noise goal at ss_hot_lorc. The model row has no
testbench yet. Every open item, with its reason, is in signoff/pending, which CI prints.

![RSSI sweep at tt](doc/plots/rssi_sweep_tt.png)

The plot was written by scripts/plot_sweep.py from the tt sweep run on the schematic, the two
steps that `make sweep` runs.

## 3 Set-up and use

The project needs ngspice 45, the SKY130 kit under $PDK_ROOT, Python 3 with numpy, scipy,
matplotlib and pytest, and `signoff`, the sign-off command of this flow. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sweep` | installs the Python packages, runs the RSSI sweep at tt, prints RSSI and error against input and writes build/plots/rssi_sweep_tt.png |
| `make test` | installs the Python packages, runs the pytest suite, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

`make sweep CORNER=ss_hot_lorc` runs another corner. `make blocks` runs the block testbenches
under benches/blocks/ through `signoff sim` at tt (or CORNER), and `make crossings` runs each
block's shortest testbench at the crossing corners of signoff/crossings.toml. CI runs `.ci/run`, which installs what it uses and then runs
`make test`.

## 4 Testbench run time

Each chain testbench runs one ngspice process with one thread, so its wall time alone on a core
is its CPU time. The times below are from `signoff sim` at tt on this machine, each with the
kit's model load of a few seconds.

| Testbench | What it runs | Time |
|---|---|---|
| sweep | .noise, .ac and a 53 us staircase transient, -75 to -15 dBm | 3.0 min (4.4 to 4.6 min with five in parallel) |
| ac | .ac from 100 kHz to 1 GHz, and the reverse drive | 3 to 8 s |
| noise | .noise at 10 MHz with contributions, and 100 kHz to 1 GHz | 5 s |
| offset | six 5 us transients a sample, with and without mismatch | 74 CPU min for 30 samples, 10 min on 8 cores |
| idd | 3 us transient at -40 dBm | 11 s |
| ringdown | 13 us transient with a 2 us burst | 39 s |
| startup | 30 us transient from a 1 us supply ramp | 65 s |

## 5 Contents

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block: rssi_lna, rssi_gain, rssi_rect, rssi_chain, rssi_bias, rssi_load, rssi_top |
| benches/ | chain testbenches (plain ngspice decks), the shared fixture, and post.py |
| benches/blocks/ | block testbenches, run by `signoff sim` at any corner |
| meas/ | measurements: raw file reader, figures, and the figures of each testbench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suite, its written cases (tests/cases/) and the planted faults (tests/faults/) |
| scripts/ | sweep plot |
| doc/ | architecture, design review, design notes, plots |

The references that frame the design are "An Offset-Free 10 MHz Limiting Amplifier Designed for
a 5.8 GHz ETC Receiver" (Jiang et al., sections 2 and 3) and "A 14-mW PLL-less Receiver in
0.18-um CMOS for Chinese Electronic Toll Collection Standard" (He et al., IEEE TCAS-II, 2014, section IV.C on the successive-detection RSSI).
