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

The table gives every row of the specification, and the project's row vb_tie, at each corner
as schematic / extracted. The schematic figure comes from the chain schematic (cells/rssi_top.spice
with bias, chain and load, junction areas and estimated wire loads), the extracted one from the
drawn rssi_chain extracted by Magic with its parallel units merged (`make extract`) and the bias
and load still schematic. The extracted figures are those of `signoff run signoff/rssi.toml` in
CI on a clean clone of commit b9601c2 (the run on eb4a77e printed the same values), and the schematic ones come from `signoff sim
signoff/rssi.toml BENCH --corner CORNER --schematic` (the offset with `--samples 30`), as `make
results` runs them, on commit 2afca50, whose cells are those of b9601c2. Corners are tt (1.8 V,
27 C), ss_hot_lorc and ss_hot_hirc (ss, 1.62 V, 85 C, low and high passives), ss_cold_hirc (ss,
1.62 V, -40 C, high) and ff_cold_lorc (ff, 1.98 V, -40 C, low). A row held at tt alone shows tt
alone.

| Row | Figure | Limit | tt | ss_hot_lorc | ss_hot_hirc | ss_cold_hirc | ff_cold_lorc |
|---|---|---|---|---|---|---|---|
| conformity | sweep.err_db | at most 1.0 dB | 0.17 / 0.13 | 0.31 / 0.10 | 0.13 / 0.12 | 0.05 / 0.16 | 0.24 / 0.11 |
| function_tt | sweep.err_db | at most 1.0 dB | 0.17 / 0.13 |  |  |  |  |
| gain | ac.gain_db | at least 80 dB | 91.3 / 89.0 | 86.5 / 84.3 | 93.1 / 90.6 | 94.4 / 92.0 | 87.4 / 85.2 |
| band_low | ac.f_low_mhz | at most 5 MHz | 1.91 / 1.61 | 2.57 / 2.21 | 1.46 / 1.20 | 1.55 / 1.29 | 2.54 / 2.20 |
| band_high | ac.f_high_mhz | at least 15 MHz | 26.8 / 18.0 | 31.8 / 20.2 | 23.4 / 16.2 | 23.7 / 16.6 | 31.5 / 20.6 |
| noise | noise.vn_nv | at most 9 nV/rtHz | 6.21 / 6.33 | 7.05 / 7.19 | 6.82 / 6.94 | 5.19 / 5.29 | 5.66 / 5.78 |
| limiter | sweep.lim_var_db | at most 1.0 dB | 0.003 / 0.002 | 0.007 / 0.003 | 0.001 / 0.002 | 0.002 / 0.002 | 0.008 / 0.001 |
| offset | offset.dev_db | at most 1.0 dB, 30 samples | 0.52 / 0.59 |  |  |  |  |
| supply | idd.idd_ua | at most 800 uA | 731 / 729 |  |  |  |  |
| stability | ringdown.ring_mv | at most 10 mV | 2.0e-02 / 3.6e-03 | 4.7e-03 / 5.6e-03 | 8.2e-04 / 3.8e-03 | 1.5e-02 / 3.3e-03 | 1.6e-02 / 5.5e-03 |
| bias_loop | loop.pm_deg | at least 60 deg | 103.1 / 103.0 | 100.8 / 100.6 | 103.2 / 103.1 | 104.8 / 104.7 | 103.1 / 102.9 |
| startup | startup.settle_us | at most 20 us | 9.8 / 11.0 | 8.9 / 10.2 | 12.3 / 13.3 | 10.6 / 11.5 | 7.7 / 8.2 |
| vb_tie | idd.vb_err_mv | within 10 mV | 2.8 / 2.6 | 1.5 / 1.8 | 0.5 / 0.4 | -2.8 / -2.7 | 4.6 / 4.4 |
| conformity_wide | sweep.err_wide_db | at most 1.0 dB (stretch) | 0.80 / 0.39 |  |  |  |  |
| noise_low | noise.vn_nv | at most 7 nV/rtHz (stretch) | 6.21 / 6.33 | 7.05 / 7.19 | 6.82 / 6.94 | 5.19 / 5.29 | 5.66 / 5.78 |

CI signs the IP off on the extracted chain. Every binding row but the model's is met at every
corner there, and `signoff run signoff/rssi.toml` ends SIGNOFF OPEN with only the model row and
the project's row rect_matching (out of reach after three attempts) open. The conformity error
is 0.10 to 0.16 dB on the extracted chain. The readings at -70 and -65 dBm (and -75 dBm for the wide
range) are taken with seeded input noise at the density of the chain's own .noise run, each as
the mean of two runs with the same draws of opposite sign, which scatters by 0.025 to 0.050 dB
over six draws at tt against about 0.2 dB for one run (`make noisy-draws` on an earlier drawing,
doc/results/noisy_draws.csv). Against silent runs of the same schedules the noise moves those
readings by -0.09 to -0.05 dB at -70 dBm, -0.09 to +0.02 dB at -65 dBm and -0.01 dB at
-75 dBm (tt). The upper band edge of the extracted chain is 16.2 MHz at ss_hot_hirc, above the
15 MHz row but short of the 17 MHz of the plan's band-edge budget (listed in signoff/pending
with three recorded attempts).

The offset row, RSSI at -60 dBm with -50, 0 and +50 mV at the input over 30 fixed-seed samples
at tt, is met on both netlists. The table gives the statistics of the deviation.

| Netlist | Worst | Beyond 1 dB | Mean at -60 dBm | Sigma at -60 dBm | Mean at -20 dBm | Sigma at -20 dBm |
|---|---|---|---|---|---|---|
| schematic | 0.52 dB (sample 26) | none | -0.06 dB | 0.267 dB | +0.02 dB | 0.319 dB |
| extracted | 0.59 dB (sample 30) | none | -0.07 dB | 0.300 dB | -0.07 dB | 0.399 dB |

The table gives the RSSI's error against its 10 MHz reading at 8 and 12 MHz on the extracted chain at tt, each level held 10 us (`make frequency`
on commit 2afca50, doc/results/rssi_frequency.csv).

| Level (dBm) | -75 | -70 | -65 | -60 | -55 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 MHz (dB) | +0.20 | +0.18 | +0.10 | +0.15 | +0.10 | +0.03 | +0.05 | -0.13 | -0.11 | -0.20 | -0.19 | -0.28 | -0.34 |
| 12 MHz (dB) | -0.36 | -0.35 | -0.27 | -0.17 | -0.15 | -0.09 | -0.04 | -0.03 | +0.02 | +0.04 | +0.15 | +0.22 | +0.30 |

The worst is 0.36 dB at tt against the 0.3 dB aimed at, and a short run of three levels gives
at most 0.57 dB at ss_hot_hirc and 0.40 dB at ff_cold_lorc (doc/attempts/rect-freq-3.rst). On
the drawing before, -20 dBm read 1.1 dB low at 8 MHz and 1.0 dB high at 12 MHz, and the present
drawing without the rectifier's tail balance reads 0.62 dB low and 0.58 dB high there (design
note 3.10, doc/attempts/rect-freq-2.rst). The balance is set on the extracted chain, whose
rectifier tails carry wiring that the schematic lacks, and the chain schematic, with the same
cells, reads up to 1.79 dB apart at tt
(-1.65 and +1.65 dB at -20 dBm, `signoff sim signoff/rssi.toml sweep_freq --schematic` on commit
2afca50). Which parasitic of the drawing makes that difference was not isolated.

The drawn chain is 900.1 x 328.9 um (0.296 mm2), within the plan's 0.30 mm2. Each rectifier sits
above its own tap, vdd and vss run as 10 um straps along both rows, and every tie carries
metal and contacts. The worst supply drop at tt is 4.3 mV, at the LNA's tail resistor, and at
most 1.07 mV at every other block, from an operating point of the chain extracted with its wire
resistance (`make supply-drop` on commit 2afca50, doc/results/supply_drop.csv), against 24 mV
before the straps. `signoff run signoff/rssi_chain.toml` ends SIGNOFF PASS: KLayout and Magic
DRC are clean, LVS matches, the planted layout fault is caught, and the chain alone gives
84.3 to 92.0 dB at 10 MHz over the five corners (row chain_gain). On the extracted chain the
reverse transfer from the limiter output to the LNA gates lies 97.1 to 98.3 dB below the inverse of
the chain gain (ac testbench in the same CI run), and the limiter output 8 to 10 us after a
burst is at most 0.0056 mV at every corner (ringdown).

![RSSI sweep at tt](doc/plots/rssi_sweep_tt.png)

The sweep plot was written by scripts/plot_sweep.py from the tt sweep of the extracted chain
in CI's `signoff run` of commit b9601c2. The layout plot was written by scripts/plot_layout.py
from the GDS that `make layout` draws.

![Drawn chain](doc/plots/rssi_chain_layout.png)

Unmet rows, budgets and parts not built yet are listed, each with its reason, in
signoff/pending, which CI prints.

## 3 Set-up and use

The project needs ngspice 45, the SKY130 kit under $PDK_ROOT, Python 3 with numpy, scipy,
matplotlib and pytest, and `signoff`, the sign-off command of this flow. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sweep` | installs the Python packages, draws and extracts the chain, runs the RSSI sweep at tt on it, prints RSSI and error against input and writes build/plots/rssi_sweep_tt.png |
| `make test` | installs the Python packages, runs the pytest suite, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

`make sweep CORNER=ss_hot_lorc` runs another corner. Both commands draw and extract the chain
first (`make extract`, which runs layout/rssi_chain.py with klayout.db, Magic's extraction and
the merging of parallel units), because signoff/rssi.toml simulates the drawn chain and
signoff/rssi_chain.toml signs the drawing off. `signoff sim signoff/rssi.toml BENCH --schematic`
runs a testbench on the chain schematic instead, and `make results` runs every chain testbench
on both and prints the table above. `make blocks`
runs the block testbenches under benches/blocks/ through `signoff sim` at tt (or CORNER), `make
crossings` runs each block's shortest testbench at the crossing corners of
signoff/crossings.toml, `make dip` runs the supply dip, and `make noisy-draws` runs the sweep's
noisy readings over six draws at tt and writes doc/results/noisy_draws.csv. `make frequency` runs
the RSSI staircase at 8, 10 and 12 MHz at tt and writes the error of each level against its
10 MHz reading to doc/results/rssi_frequency.csv (`NETLIST=schematic` runs the chain schematic).
`make supply-drop` extracts the chain with its wire resistance (signoff/supply_rc.toml), takes
the operating point of the whole IP at tt and writes the worst supply drop at each block to
doc/results/supply_drop.csv. CI runs `.ci/run`, which installs what it uses and then runs `make
test`.

## 4 Testbench run time

Each chain testbench runs one ngspice process with one thread, and the transient testbenches
solve with KLU. The times below are the wall times of single runs in CI on a clean clone of
commit eb4a77e (extracted chain) and of `signoff sim --schematic` on commit 2afca50, with
other runs sharing the eight cores, each with the kit's model load of a few seconds.

| Testbench | What it runs | Schematic | Extracted |
|---|---|---|---|
| sweep | .noise, a 105 us staircase from -75 to -15 dBm, a silent 33 us run and a pair of noisy 33 us runs at -70 and -65 dBm, and at 1.8 V the same three of 39 us at -75 dBm | 6 to 9 min a corner | 9.3 to 9.5 min a corner, 13.3 min at tt |
| ac | .ac from 100 kHz to 1 GHz, and the reverse drive | 3 to 4 s | 2 to 3 s |
| noise | .noise at 10 MHz with contributions, and 100 kHz to 1 GHz | 3 to 5 s | 2 to 4 s |
| offset | six 6 us transients a sample, with and without mismatch | 0.8 to 1.3 min a sample, 32 min for 30 samples | 0.8 to 1.3 min a sample, 31 min for 30 samples |
| idd | 3 us transient at -40 dBm | 7 to 11 s | 7 to 9 s |
| ringdown | 13 us transient with a 2 us burst | 20 to 30 s | 27 to 42 s |
| startup | 30 us transient from a 1 us supply ramp | 1.3 to 1.8 min | 1.0 to 1.3 min |
| loop | loop-gain .ac of the vb buffer | 2 to 3 s | 2 to 3 s |
| rect_mc, rect_out_dc | rectifier alone, 30 samples and one corner | | 3 to 6 s a sample, 1 s |
| sweep_freq | three 132 us staircases from -75 to -15 dBm, at 10, 8 and 12 MHz, outside CI | 16 to 21 min at tt | about 26 min at tt |
| supply_drop | operating point of the whole IP with the chain extracted with its wire resistance, outside CI | | about 6 min to extract and 4 min to solve |
| chain (rssi_chain.toml) | .ac of the drawn chain alone | | about 15 s a corner |

`make layout` takes 7 s, `make extract` about 30 s, and the drawn checks of
signoff/rssi_chain.toml about 2 minutes. `.ci/run` on a clean clone of commit eb4a77e with an
empty HOME and nothing beside it took 17 min 3 s on eight cores and 102 CPU minutes in all
(user and system time of the whole run). An earlier run on commit b9601c2, which printed the
same figures, took 21 min 28 s and 122 CPU minutes while another simulation shared the cores.
`make noisy-draws` takes about 35 minutes on one core.

## 5 Contents

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block: rssi_lna, rssi_gain, rssi_rect, rssi_chain, rssi_bias, rssi_load, rssi_top |
| benches/ | chain testbenches (plain ngspice decks), the shared fixture, and post.py |
| benches/blocks/ | block testbenches, run by `signoff sim` at any corner |
| meas/ | measurements: raw file reader, figures, and the figures of each testbench |
| signoff/ | sign-off configurations (rssi.toml, rssi_chain.toml, crossings.toml, supply_rc.toml), the locked limits and the pending list |
| tests/ | pytest suite, its written cases (tests/cases/) and the planted faults (tests/faults/) |
| layout/ | layout/rssi_chain.py, the klayout.db script that draws rssi_chain |
| scripts/ | sweep and layout plots, the merging of the extracted netlist, the tap and gate node capacitance, the results table |
| doc/ | architecture, design review, design notes, attempts at missed limits, plots, results of the runs outside CI |

The references that frame the design are "An Offset-Free 10 MHz Limiting Amplifier Designed for
a 5.8 GHz ETC Receiver" (Jiang et al., sections 2 and 3) and "A 14-mW PLL-less Receiver in
0.18-um CMOS for Chinese Electronic Toll Collection Standard" (He et al., IEEE TCAS-II, 2014, section IV.C on the successive-detection RSSI).
