# cesdriveamp

cesdriveamp is a low-noise, non-inverting gain-of-4 amplifier that drives the 10 pF sampling
capacitor of a 12-bit SAR converter. It is built from sg13_hv devices of IHP SG13G2, runs from
3.0 to 3.6 V and works from -40 to 85 C. The input spans 0.075 to 0.625 V and the output 0.3 to
2.5 V.

The amplifier has two stages. A folded cascode with a PMOS input pair drives an NMOS common-source
output stage with a PMOS current-source load. The compensation capacitors (two cap_cmim of
2.5 pF) return from the output to cn, the source of the first stage's output-side NMOS cascode,
which is cascode (indirect) compensation. No capacitor joins the output device's gate to its
drain, so there is no right-half-plane zero, and ripple on vss is not passed straight to the
output through that capacitor. The cascode gates are filtered to the signal ground, which keeps cn quiet
against sgnd.

```
        pd ──► pdctl ──► en, enb ──────────────┬──────────────┬─────────────┐
                                               │              │             │
                                             bias ── vbp vbpc vbn vbnc      │
                                               │ (vbnc filtered to sgnd)    │
 inp ──(50 Ω)──► + ┌────────┐  out1  ┌────────┐                             │
                   │ stage1 ├───────►│ stage2 ├──┬────────────► out ──► 10 pF (SAR)
            fb ──► - │        │◄──cn───┤  Cc x2 │  │
                   └────────┘        └────────┘  │
            ▲                                     │
            └──────────── divider (Rf 4.0 k, Rg 1.333 k, switch en) ──► sgnd
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | amplifier supply |
| vss | ground | 0 V | amplifier ground and substrate |
| sgnd | ground | 0 V | signal ground, the divider's return and the vbnc filter's reference |
| inp | input | 0.075 to 0.625 V | non-inverting input |
| out | output | 0.3 to 2.5 V | drives the 10 pF sampling capacitor |
| pd | input | CMOS at vdd | power-down, active high |

## Results

Every figure below is the worst over the corners tt, ss_hot, ss_cold and ff_cold (and over
vout 0.3, 1.65 and 2.5 V or the ramps of 10 ns, 1 us and 100 us where the row has them). It comes
from `signoff run signoff/cesdriveamp.toml` on the schematic netlists, with estimated wire loads,
and no layout is extracted yet.

| Row | Limit | Worst | Where |
|---|---|---|---|
| input-referred noise at 100 kHz | at most 15 nV/rtHz | 11.8 nV/rtHz | ss_hot, vout 2.5 V |
| phase margin, gain of 4, 10 pF | at least 60 deg | 73.7 deg | ff_cold, vout 2.5 V |
| start-up and wake-up | at most 10 us | 3.1 us | ss_hot, 10 ns ramp |
| closed-loop bandwidth | at least 8 MHz | 11.4 MHz | ss_hot |
| settling of 1 V steps to 0.5 mV | at most 300 ns | 119 ns | ss_hot |
| ground rejection at 1 MHz | at least 30 dB | 45.4 dB | ss_hot |
| offset sigma, 30 samples | at most 2 mV | 0.68 mV | tt |
| supply current, out 1.65 V | at most 2 mA | 1.75 mA | tt |
| gain error, whole circuit | at most 0.25 % (tt), 0.5 % | 0.067 % (tt), 0.079 % | ss_hot |
| noise, stretch | at most 10 nV/rtHz | 11.8 nV/rtHz, missed | ss_hot, vout 2.5 V |
| ground rejection, stretch | at least 40 dB | 45.4 dB | ss_hot |

The project adds rows of its own: gain margin (15.1 dB worst), a single unity crossing of the
loop gain, headroom of every core device (97 mV worst), power-down currents with out held at
2.5 V (1.5 nA worst), and recovery after the precharged sampling capacitor is connected (135 ns
worst). The Verilog-A model, the layout, the planted faults and the datasheet are not built yet.
signoff/pending lists them with every figure that is not met.

## Use

```
make          # gm/ID tables, then every bench of the whole circuit at tt
make test     # gm/ID tables, block testbenches, Python tests, then signoff run
```

`make test` needs `signoff`, the project's sign-off tool, on the PATH. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on signoff/pending. It also needs ngspice 45 with OSDI, the IHP SG13G2 kit under PDK_ROOT, and
Python 3 with numpy, pytest, matplotlib and gdstk, which .ci/run installs.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: bias, stage1, stage2, core, divider, pdctl, and the top level cesdriveamp |
| benches/ | ngspice decks of the sign-off rows, and benches/blocks/ with one testbench a block |
| python/ | gm/ID sweeps, the phase-margin finder, settling and noise readouts, and the benches' post scripts |
| tests/ | Python tests, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failure notes |

The divider has a vss port beyond the plan's list, because its rppd bodies and the switch's body
sit on the substrate, which is tied to vss. Its current still returns to sgnd.
