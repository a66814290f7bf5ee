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

RESULTS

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
| `rtl/` | the divider in SystemVerilog and the Yosys script that writes its gate netlist |
| `benches/` | ngspice decks and the strike bench (Tcl) |
| `tools/measure.py` | waveform figures of the lock and strike benches |
| `tests/` | pytest cases of the measurement code, and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures |
