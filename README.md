# KULM-CLOCK

KULM-CLOCK is a charge-pump PLL hard macro for a processor's core clock on SKY130. It multiplies a 20 MHz reference by N = 24 to 480 MHz at 1.62 to 1.98 V and -40 to 125 C, with no trim. The `hard` pin selects a strike-hardened loop: four charge-pump slices instead of one and half of Rp bypassed, so the damping is kept, the natural frequency doubles and a single-event charge on the control voltage is removed about twice as fast.

```
          up, upb                           vc
 ref ─►┌─────┐ ──────►┌──────────┐ out ──────┬──────────┬──────────► V-to-I ─► VCO ─┬─► clk_out
   ┌──►│ PFD │ dn,dnb │ CP       │           │          │                            │
   │   └─────┘ ──────►│ 4 slices │ dummy     C2         C1                           │
   │                  └──────────┘◄─┐        │          │ x                          │
   │               ibias ┘  └ hard  │       vss       Rseg1                          │
   │                           ┌────┴───┐               │ m ──── mode switch ─┐      │
   │                    vc ───►│ buffer │             Rseg2                   │      │
   │                           └────────┘              vss                   vss     │
   └── div_out ◄──────────── divider, N = n[4:0] from 16 to 31 ◄───────────────────────┘
```

## Results

Every figure below is from the schematic (no block is drawn yet), from one `.ci/run` (which runs `signoff run signoff/kulm_clock.toml`) on a clean clone of commit 6c3777b with an empty HOME, on 2026-12-22 (the CI run), unless another run is named. Later commits changed the strike bench's counting window and early stop, the lock bench's time-out, the pending list, comments and the vco bench's own vdd default, and no circuit. "missing" means the bench could not find the figure.

| Row | Limit | tt | ss_hot | ss_cold | ss_cold_hv | ff_cold |
|---|---|---|---|---|---|---|
| VCO at Vc = 0.5 V | at most 480 MHz | 305.9 | 271.4 | 215.6 | 284.8 | 340.1 |
| VCO at Vc = 1.1 V | at least 480 MHz | 598.8 | **477.1** | **379.9** | 562.1 | 735.9 |
| f_top (Vc = vdd), plan 530 to 660 MHz | no row yet | 599.0 | 477.2 | 380.1 | 563.6 | 737.6 |
| V480, plan 0.65 to 0.95 V | no row yet | 0.795 | missing | missing | 0.914 | 0.749 |
| Kvco at V480, plan 800 MHz/V | no row yet | 759 | missing | missing | 667 | 885 |
| Divider ratio at f_top | 23.9 to 24.1 | 24.00 | 24.00 | 24.00 | 24.00 | 24.00 |
| Lock time, normal / hardened | at most 3 us | 1.705 / 1.055 | missing | missing | 1.855 / 1.005 | 2.005 (b) / 0.955 |
| Output frequency, normal / hardened | 479.52 to 480.48 MHz | 480.00 / 480.00 | **477.2** | **380.0** | 480.00 / 480.00 | 480.00 (b) / 480.00 |
| Phase error, last ten cycles, normal / hardened | at most 100 ps | 85.7 / 86.8 | missing | missing | 81.7 / 84.6 | 48.4 (b) / 49.7 |
| Static phase offset (stretch) | at most 50 ps | 84.3 / 86.7 | | | 81.6 / 84.6 | 46.2 (b) / 45.9 |
| Supply current, hardened | at most 2 mA | 0.715 | | | | |
| Hardened recovery after 0.2 pC | at most 1.2 us (stretch 0.8) | 0.108 | missing | missing | 0.118 (a) | 0.094 |
| Normal recovery | | 0.204 | missing | missing | 0.228 (a) | 0.154 |
| Recovery ratio, hardened over normal | at most 0.6 | 0.529 | missing | missing | 0.518 (a) | **0.612** |
| Strike peak on Vc, hardened | at most 150 mV | 80.7 | missing | missing | 73.9 (a) | 87.8 |
| CP mismatch, 30 samples, normal / hardened | at most 3 % | 1.92 / 1.35 | 1.65 / 1.19 | 2.00 / 1.65 | 2.33 / 1.60 | 2.28 / 1.62 |
| Buffer phase margin, Vc 0.5 / 0.8 / 1.1 V | at least 60 deg | 86.9 / 82.8 / 82.4 | 87.8 / 83.0 / 78.0 | 87.7 / 83.5 / 82.9 | 87.8 / 83.0 / 82.9 | 87.4 / 82.1 / 81.5 |
| Buffer tracking | at most 20 mV | 0.70 | 1.13 | 1.32 | 0.54 | 1.01 |

(a) The CI run could not measure the strike at ss_cold_hv, because the bench counted periods in too short a window at 0.7 V. The figures are from `signoff sim signoff/kulm_clock.toml strike --corner ss_cold_hv` after the fix.

(b) In the CI run this lock run was stopped by its 40-minute time-out. The figure is from `signoff sim signoff/kulm_clock.toml lock --corner ff_cold --at hard=0`, which took 32 minutes.

The VCO does not reach 480 MHz at ss_hot and ss_cold, so the PLL cannot lock at the two slow, low-supply corners. Those rows stand in `signoff/pending` with their figures, with the recovery ratio at ff_cold.

The pfd and filter benches hold no row of the specification, so `signoff run` does not run them. Their figures, and others of the first cut, come from `signoff sim` runs while designing:

| Figure | Value | Run |
|---|---|---|
| PFD reset pulse | 339 ps at tt, 471 ps at ss_hot, 490 ps at ss_cold, 270 ps at ff_cold | `signoff sim ... pfd --corner C` at each corner, on the final cells |
| VCO at Vc = 0.8 V over the supply, tt | 470.6, 483.6 and 458.1 MHz at 1.62, 1.8 and 1.98 V | vco bench with `--at vdd=1.62` and `--at vdd=1.98` |
| Rp, normal / hardened, tt | 5.60 / 2.82 kOhm | filter bench |
| C1, C2, tt | 60.0 pF, 2.00 pF | filter bench |

## Run time

One 3.5 us whole-PLL run (the lock bench) takes 25.4 minutes of one core at tt on this machine with a 20 ps step limit (`signoff sim ... lock --corner tt --at hard=1` under `/usr/bin/time`, with the machine otherwise lightly loaded), and 28 to 30 minutes when eight run at once (the CI run). That is over the plan's 15 minutes, because the netlist holds about 650 MOSFETs (300 of them in the divider's cells) at about 2,000 time points and about 8,000 Newton iterations for each 40 ns of simulated time. The whole CI run took 68 minutes from build to verdict on 8 cores, against the plan's 45. In that run the ff_cold lock run in normal mode was stopped by its 40-minute time-out, which is now 90 minutes, so a full run takes longer by the rest of that run.

## Running it

Set-up, then the lock bench at the typical corner in both modes, which prints its figures:

    bash .ci/install && make lock-tt

The tests of the measurement code:

    python3 -m pytest -q tests

`make signoff` runs the whole sign-off. The sign-off needs the `signoff` command installed on the machine, besides ngspice, Yosys with read_slang and the SKY130 kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`, and CI prints that list.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `kulm_clock.spice` |
| `layout/` | Magic Tcl scripts of the drawn blocks: charge pump, buffer, Rp segments, mode switch |
| `rtl/` | the divider in SystemVerilog, the Yosys script that writes its gate netlist and the OpenSTA script of `make div-timing` |
| `benches/` | ngspice decks, the block benches of the drawn blocks and the strike bench (Tcl) |
| `tools/measure.py` | waveform and tuning-curve figures of the lock, strike and vco benches |
| `tools/centroid.py` | centroid offsets of matched groups, read from a drawn layout |
| `tools/crossings.sh` | the crossing runs of `make crossings` |
| `tests/` | pytest cases of both tools and their inputs, and planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `doc/` | the design review table, the design failures and the crossing runs |
