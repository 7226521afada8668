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

The table gives every row of the specification, the project's rows vb_tie, stage_lp and
stage_hp, at each corner as schematic / extracted. The schematic figure comes from the chain
schematic (cells/rssi_top.spice with bias, chain and load, junction areas, and estimated wire
loads on the bias lines), the extracted one from the drawn rssi_chain extracted by Magic with its
parallel units merged (`make extract`) and the bias and load still schematic. The drawn cells
carry no wire load of their own, so the chain schematic has none on its signal nodes and reads
far wider bands than the drawing. The extracted figures are those of `signoff run
signoff/rssi.toml` in CI on a clean clone of commit fd34930. The schematic ones come from
`signoff sim signoff/rssi.toml BENCH --corner CORNER --schematic` (the offset with `--samples
30`), as `make results` runs them, on commit edba009, whose cells are those of fd34930, with
idd run again on commit 66439e3, which drives it at -40 dBm. Corners are tt (1.8 V, 27 C),
ss_hot_lorc and ss_hot_hirc (ss, 1.62 V, 85 C, low and high passives), ss_cold_hirc (ss,
1.62 V, -40 C, high) and ff_cold_lorc (ff, 1.98 V, -40 C, low). A row held at tt alone shows tt
alone.

| Row | Figure | Limit | tt | ss_hot_lorc | ss_hot_hirc | ss_cold_hirc | ff_cold_lorc |
|---|---|---|---|---|---|---|---|
| conformity | sweep.err_db | at most 1.0 dB | 0.63 / 0.10 | 0.89 / 0.09 | 0.56 / 0.09 | 0.17 / 0.16 | 0.70 / 0.12 |
| function_tt | sweep.err_db | at most 1.0 dB | 0.63 / 0.10 |  |  |  |  |
| gain | ac.gain_db | at least 80 dB | 91.9 / 89.1 | 86.9 / 84.3 | 93.5 / 90.9 | 95.4 / 92.7 | 88.4 / 85.6 |
| band_low | ac.f_low_mhz | at most 5 MHz | 2.04 / 1.80 | 2.70 / 2.40 | 1.59 / 1.38 | 1.69 / 1.47 | 2.68 / 2.39 |
| band_high | ac.f_high_mhz | at least 15 MHz | 41.0 / 23.7 | 50.0 / 27.3 | 35.3 / 20.9 | 35.9 / 21.6 | 49.0 / 27.9 |
| stage_lp | ac.stage_lp_mhz | at least 53 MHz | 131.0 / 67.0 | 151.1 / 77.0 | 112.7 / 57.5 | 115.9 / 60.3 | 155.2 / 79.9 |
| stage_hp | ac.stage_hp_mhz | at most 1.4 MHz | 0.68 / 0.63 | 0.90 / 0.83 | 0.53 / 0.50 | 0.56 / 0.53 | 0.89 / 0.83 |
| noise | noise.vn_nv | at most 9 nV/rtHz | 6.13 / 6.26 | 6.93 / 7.09 | 6.71 / 6.84 | 5.15 / 5.26 | 5.63 / 5.76 |
| limiter | sweep.lim_var_db | at most 1.0 dB | 0.007 / 0.001 | 0.007 / 0.005 | 0.003 / 0.001 | 0.013 / 0.000 | 0.005 / 0.006 |
| offset | offset.dev_db | at most 1.0 dB, 30 samples | 0.66 / 0.81 |  |  |  |  |
| supply | idd.idd_ua | at most 800 uA | 776 / 774 |  |  |  |  |
| stability | ringdown.ring_mv | at most 10 mV | 6.2e-03 / 1.5e-02 | 5.9e-03 / 6.5e-03 | 1.1e-02 / 2.7e-03 | 5.5e-02 / 1.3e-02 | 1.3e-02 / 4.7e-03 |
| bias_loop | loop.pm_deg | at least 60 deg | 103.1 / 103.0 | 100.8 / 100.6 | 103.2 / 103.1 | 104.8 / 104.7 | 103.1 / 102.9 |
| startup | startup.settle_us | at most 20 us | 9.3 / 10.5 | 8.5 / 8.8 | 11.6 / 12.7 | 10.4 / 11.0 | 7.3 / 7.9 |
| vb_tie | idd.vb_err_mv | within 10 mV | 2.3 / 2.3 | 1.2 / 1.3 | -0.1 / -0.1 | -3.3 / -3.2 | 4.2 / 4.2 |
| conformity_wide | sweep.err_wide_db | at most 1.0 dB (stretch) | 1.94 / 0.58 |  |  |  |  |
| noise_low | noise.vn_nv | at most 7 nV/rtHz (stretch) | 6.13 / 6.26 | 6.93 / 7.09 | 6.71 / 6.84 | 5.15 / 5.26 | 5.63 / 5.76 |

CI signs the IP off on the extracted chain. Every binding row but the model's is met at every
corner there, and `signoff run signoff/rssi.toml` ends SIGNOFF OPEN with only the model row and
the project's row rect_matching (out of reach after three attempts) open. The conformity error
is 0.09 to 0.16 dB on the extracted chain. The readings at -70 and -65 dBm (and -75 dBm for the
wide range) are taken with seeded input noise at the density of the chain's own .noise run, each
as the mean of two runs with the same draws of opposite sign, which scatters by 0.025 to
0.050 dB over six draws at tt against about 0.2 dB for one run (`make noisy-draws` on an earlier
drawing, doc/results/noisy_draws.csv). Against silent runs of the same schedules the noise
moves those readings by -0.13 to -0.08 dB at -70 dBm, -0.08 to 0.00 dB at -65 dBm and +0.21 dB
at -75 dBm (tt). The chain schematic reads 0.17 to 0.89 dB, and 1.94 dB for the wide range at
tt, because the noise lifts its -70 dBm reading by up to 1.25 dB (0.02 to 0.15 dB silent).
Its rectifiers lack the drawn tails' wiring and its band reaches 35 to 50 MHz.

Each stage's poles are taken in place on the chain, as the ratio of its output to its input
voltage against the ratio's peak (ac testbench). The least low-pass edge is 57.5 MHz at
ss_hot_hirc on the extracted chain, always at G7, against the specification's 53 MHz, and the
greatest high-pass edge 0.83 MHz against 1.4 MHz. The upper band edge of the extracted chain is
20.9 MHz at ss_hot_hirc.

The offset row, RSSI at -60 dBm with -50, 0 and +50 mV at the input over 30 fixed-seed samples
at tt, is met on both netlists. The table gives the statistics of the deviation.

| Netlist | Worst | Beyond 1 dB | Mean at -60 dBm | Sigma at -60 dBm | Mean at -20 dBm | Sigma at -20 dBm |
|---|---|---|---|---|---|---|
| schematic | 0.66 dB (sample 20) | none | -0.03 dB | 0.284 dB | -0.04 dB | 0.266 dB |
| extracted | 0.81 dB (sample 25) | none | -0.02 dB | 0.374 dB | -0.02 dB | 0.405 dB |

The rectifier's pair units of 1.5/2 um match less well than the 1.5/3 um units they replaced,
and the extracted sigma at -60 dBm was 0.300 dB with those, so the row has less margin than
before (design note 6.18).

The table gives the RSSI's error against its 10 MHz reading at 8 and 12 MHz on the extracted
chain at tt, each level held 10 us (the steps of `make frequency` on commit edba009,
doc/results/rssi_frequency.csv).

| Level (dBm) | -75 | -70 | -65 | -60 | -55 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 MHz (dB) | +0.02 | +0.02 | +0.00 | -0.06 | -0.05 | -0.08 | -0.05 | -0.12 | -0.09 | -0.17 | -0.22 | -0.23 | -0.27 |
| 12 MHz (dB) | -0.12 | -0.10 | -0.11 | -0.06 | -0.04 | +0.03 | +0.05 | +0.09 | +0.10 | +0.13 | +0.16 | +0.22 | +0.28 |

The worst is 0.28 dB at tt, and over -75 to -15 dBm it is 0.12 dB at ss_hot_lorc, 0.29 dB at
ss_hot_hirc, 0.31 dB at ss_cold_hirc and 0.27 dB at ff_cold_lorc (`signoff sim
signoff/rssi.toml sweep_freq` at each corner, commit edba009), against the 0.3 dB aimed at. At
-20 dBm the span from 8 to 12 MHz is 0.46 dB at tt, about 0.6% of each rectifier's output
against the 0.35% of the plan's budget. The rectifier carries no balance capacitor. The drawn
tails' wiring to each other and to vss balances the two half-waves of its pairs (design note
3.10), so the chain schematic, which lacks that wiring, is not a guide to this figure.

The drawn chain is 900.1 x 327.9 um (0.295 mm2), within the plan's 0.30 mm2. Each rectifier
sits above its own tap, vdd and vss run as 10 um straps along both rows, and every tie carries
metal and contacts. The worst supply drop at tt is 4.3 mV, at the LNA's tail resistor, and at
most 1.14 mV at every other block, from an operating point of the chain extracted with its wire
resistance (`make supply-drop` on commit edba009, doc/results/supply_drop.csv), against 24 mV
before the straps. `signoff run signoff/rssi_chain.toml` ends SIGNOFF PASS: KLayout and Magic
DRC are clean, LVS matches, the planted layout fault is caught, and the chain alone gives
84.3 to 92.7 dB at 10 MHz over the five corners (row chain_gain). On the extracted chain the
reverse transfer from the limiter output to the LNA gates lies 98.0 to 99.5 dB below the inverse
of the chain gain (ac testbench in the same CI run), and the limiter output 8 to 10 us after a
burst is at most 0.015 mV at every corner (ringdown).

![RSSI sweep at tt](doc/plots/rssi_sweep_tt.png)

The sweep plot was written by scripts/plot_sweep.py from the tt sweep of the extracted chain
in CI's `signoff run` of commit fd34930. The layout plot was written by scripts/plot_layout.py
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
signoff/rssi_chain.toml about 2 minutes. `.ci/run` on a clean clone of commit fd34930 with an
empty HOME and nothing beside it took 11 min 32 s on eight cores and 64 CPU minutes in all
(user and system time of the whole run).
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
