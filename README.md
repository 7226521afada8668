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
CI on a clean clone of commit 0d98669, and the schematic ones come from `signoff sim
signoff/rssi.toml BENCH --corner CORNER --schematic` (the offset with `--samples 30`), as `make
results` runs them, on commit 6153186, whose cells are those of 0d98669 and whose sweep lacks
only the silent run that the lifts are now taken against. Corners are tt (1.8 V, 27 C),
ss_hot_lorc and ss_hot_hirc (ss, 1.62 V, 85 C, low and high passives), ss_cold_hirc (ss,
1.62 V, -40 C, high) and ff_cold_lorc (ff, 1.98 V, -40 C, low). A row held at tt alone shows tt
alone.

| Row | Figure | Limit | tt | ss_hot_lorc | ss_hot_hirc | ss_cold_hirc | ff_cold_lorc |
|---|---|---|---|---|---|---|---|
| conformity | sweep.err_db | at most 1.0 dB | 0.23 / 0.11 | 0.38 / 0.11 | 0.21 / 0.08 | 0.05 / 0.16 | 0.29 / 0.17 |
| function_tt | sweep.err_db | at most 1.0 dB | 0.23 / 0.11 |  |  |  |  |
| gain | ac.gain_db | at least 80 dB | 91.2 / 88.4 | 86.5 / 83.8 | 93.0 / 89.9 | 94.4 / 91.4 | 87.4 / 84.7 |
| band_low | ac.f_low_mhz | at most 5 MHz | 1.91 / 1.54 | 2.57 / 2.13 | 1.46 / 1.14 | 1.55 / 1.23 | 2.54 / 2.12 |
| band_high | ac.f_high_mhz | at least 15 MHz | 27.0 / 16.9 | 32.1 / 18.9 | 23.7 / 15.4 | 24.0 / 15.7 | 31.7 / 19.2 |
| noise | noise.vn_nv | at most 9 nV/rtHz | 6.21 / 6.37 | 7.05 / 7.24 | 6.82 / 6.98 | 5.20 / 5.32 | 5.66 / 5.81 |
| limiter | sweep.lim_var_db | at most 1.0 dB | 0.003 / 0.003 | 0.006 / 0.004 | 0.003 / 0.003 | 0.003 / 0.001 | 0.008 / 0.002 |
| offset | offset.dev_db | at most 1.0 dB, 30 samples | 0.58 / 0.46 |  |  |  |  |
| supply | idd.idd_ua | at most 800 uA | 731 / 730 |  |  |  |  |
| stability | ringdown.ring_mv | at most 10 mV | 2.6e-02 / 1.6e-03 | 1.7e-03 / 2.9e-03 | 1.8e-02 / 1.6e-03 | 2.1e-02 / 1.6e-03 | 9.2e-03 / 1.5e-03 |
| bias_loop | loop.pm_deg | at least 60 deg | 103.1 / 103.0 | 100.8 / 100.6 | 103.2 / 103.1 | 104.8 / 104.7 | 103.1 / 102.9 |
| startup | startup.settle_us | at most 20 us | 9.7 / 10.8 | 8.8 / 9.5 | 12.2 / 12.8 | 10.6 / 11.5 | 7.7 / 8.7 |
| vb_tie | idd.vb_err_mv | within 10 mV | 2.7 / 2.4 | 1.5 / 1.5 | 0.4 / 0.1 | -2.9 / -2.9 | 4.5 / 4.3 |
| conformity_wide | sweep.err_wide_db | at most 1.0 dB (stretch) | 0.97 / 0.32 |  |  |  |  |
| noise_low | noise.vn_nv | at most 7 nV/rtHz (stretch) | 6.21 / 6.37 | 7.05 / 7.24 | 6.82 / 6.98 | 5.20 / 5.32 | 5.66 / 5.81 |

CI signs the IP off on the extracted chain. Every binding row but the model's is met at every
corner there, and `signoff run signoff/rssi.toml` ends SIGNOFF OPEN with only the model row and
the project's row rect_matching (out of reach after three attempts) open. The conformity error
is 0.08 to 0.17 dB on the extracted chain. The readings at -70 and -65 dBm (and -75 dBm for the wide
range) are taken with seeded input noise at the density of the chain's own .noise run, each as
the mean of two runs with the same draws of opposite sign, which scatters by 0.025 to 0.050 dB
over six draws at tt against about 0.2 dB for one run (`make noisy-draws`,
doc/results/noisy_draws.csv). Against silent runs of the same schedules the noise moves those
readings by -0.12 to +0.05 dB. The upper band
edge of the extracted chain holds 15.4 MHz at ss_hot_hirc.

The offset row, RSSI at -60 dBm with -50, 0 and +50 mV at the input over 30 fixed-seed samples
at tt, is met on both netlists. The table gives the statistics of the deviation.

| Netlist | Worst | Beyond 1 dB | Mean at -60 dBm | Sigma at -60 dBm | Mean at -20 dBm | Sigma at -20 dBm |
|---|---|---|---|---|---|---|
| schematic | 0.58 dB (sample 20) | none | -0.03 dB | 0.245 dB | -0.07 dB | 0.238 dB |
| extracted | 0.46 dB (sample 25) | none | -0.06 dB | 0.218 dB | -0.00 dB | 0.351 dB |

Between 8 and 12 MHz the RSSI of the chain schematic at tt stays within 0.19 dB of its 10 MHz
reading at every level from -75 to -15 dBm (`make frequency NETLIST=schematic`,
doc/results/rssi_frequency.csv), against 2.13 dB before the rectifier's tail loads were balanced
(doc/design_notes.rst, note 3.10). The drawn chain does not carry the two balancing capacitors
of each rectifier yet, so LVS of the drawn chain fails until the layout adds them.

The drawn chain is 872.7 x 362.1 um (0.316 mm2), against the plan's 0.05 mm2, which its MIM
and MOS diffusion alone exceed (listed in signoff/pending with six recorded attempts). Every
resistor pair is drawn in common-centroid halves and the rectifier's output mirror in one
interdigitated row. `signoff run signoff/rssi_chain.toml` ends SIGNOFF PASS: KLayout and Magic
DRC are clean, LVS matches, the planted layout fault is caught, and the chain alone gives
83.8 to 91.4 dB at 10 MHz over the five corners (row chain_gain). On the extracted chain the
reverse transfer from the limiter output to the LNA gates lies 92.7 to 94.5 dB below the
inverse of the chain gain (ac testbench in the same CI run), and the limiter output 8 to 10 us
after a burst is at most 0.0029 mV at every corner (ringdown).

![RSSI sweep at tt](doc/plots/rssi_sweep_tt.png)

The sweep plot was written by scripts/plot_sweep.py from the tt sweep of the extracted chain
in CI's `signoff run` of commit 0d98669. The layout plot was written by scripts/plot_layout.py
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
commit 0d98669 (extracted chain) and of `signoff sim --schematic` on commit 6153186, with
other runs sharing the eight cores, each with the kit's model load of a few seconds.

| Testbench | What it runs | Schematic | Extracted |
|---|---|---|---|
| sweep | .noise, a 105 us staircase from -75 to -15 dBm, a silent 33 us run and a pair of noisy 33 us runs at -70 and -65 dBm, and at 1.8 V the same three of 39 us at -75 dBm | 6 to 9 min a corner | 9 to 11 min a corner, 16 min at tt |
| ac | .ac from 100 kHz to 1 GHz, and the reverse drive | 3 to 4 s | 2 to 6 s |
| noise | .noise at 10 MHz with contributions, and 100 kHz to 1 GHz | 3 to 5 s | 3 to 6 s |
| offset | six 6 us transients a sample, with and without mismatch | 0.8 to 1.3 min a sample, 32 min for 30 samples | 0.7 to 1.2 min a sample, 30 min for 30 samples |
| idd | 3 us transient at -40 dBm | 7 to 11 s | 12 to 18 s |
| ringdown | 13 us transient with a 2 us burst | 20 to 30 s | 24 to 42 s |
| startup | 30 us transient from a 1 us supply ramp | 1.3 to 1.8 min | 1.7 to 2.0 min |
| loop | loop-gain .ac of the vb buffer | 2 to 3 s | 2 to 6 s |
| rect_mc, rect_out_dc | rectifier alone, 30 samples and one corner | | 3 to 6 s a sample, 1 s |
| sweep_freq | three 132 us staircases from -75 to -15 dBm, at 10, 8 and 12 MHz, outside CI | 16 to 21 min at tt | |
| chain (rssi_chain.toml) | .ac of the drawn chain alone | | about 15 s a corner |

`make layout` takes 7 s, `make extract` about 30 s, and the drawn checks of
signoff/rssi_chain.toml about 2 minutes. `.ci/run` on a clean clone of commit 0d98669 with an
empty HOME and nothing beside it took 19 min 14 s on eight cores and 108 CPU minutes in all
(user and system time of the whole run). The noisy runs play their draws from a file, which
sets no breakpoints, so the sweep takes 54 CPU minutes over the five corners against 79 with
the trrandom source before. `make noisy-draws` takes about 35 minutes on one core.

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
