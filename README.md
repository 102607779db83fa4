# crux-shunt

crux-shunt is a capacitively coupled chopper instrumentation amplifier, a hard macro on SKY130, that
reads the drop across a milliohm shunt in a processor supply rail for on-die power telemetry. The
input capacitors block the shunt common mode of 0 to 5 V, so every active circuit runs from one 1.8 V
supply. A floating chopper of g5v0d10v5 switches, driven through capacitors, chops the input at
100 kHz. A bridge of MIM units sets the gain of 20, and a three-stage nested-Miller opamp, demodulated
after its first stage, integrates the error. An AC-coupled ripple-reduction loop cancels the
first-stage offset, and samples its integrator at mid half-period so that its own mismatch leaves no
offset. A small synthesised sequencer divides the 1.6 MHz clock and runs the wake-up sequence after
each power-down. The input chopper, the bridge and the input pair are drawn as one cell, `crux_front`,
whose extracted layout is simulated inside the whole amplifier. The design follows *Capacitively-Coupled Chopper Amplifiers* (Fan,
Makinwa, Huijsing), chapters 4 to 6.

## 1. Block diagram

The signal path and its control are shown below. Leaf ports are listed in `doc/blocks.rst`.

```
            +-------------------- crux_front (drawn) -----------+
 INP --10R--+                  cap_bridge                    crux_opamp
            |  +----------+   Cin 20u   vgp  +----------+ +------+ +--------+ +--------+
 shunt      +--| chop_hv  |---||------+--o--| ota_pair |-|stage1|-| CH_out |-|stage2, |-+-> OUTP
            |  |(floating)|---||---+  |     +----------+ +------+ +--------+ |out,CMFB| |
 INN --10R--+  +----------+        |  |  vgn      ^          ^              +--------+ +-> OUTN
                  ^ h1 h2 hr       |  +-pseudo_res (vref, reset, clamps)               |
                  |                +--||--Cfb 1u--+--CH_fb (chop_lv, reset to vcm)-----+
                  |                                 rrl (sampled hold) <--Cs-- OUTP/OUTN
            clk_drv <-- seq (CLK 1.6 MHz, PD)      bias <-- IBIAS (1 uA from outside)
```

## 2. Ports

The macro has the ports in the table below, in subcircuit order (`spice/crux_shunt.spice`).

| Port  | Direction | Level           | Function                                                   |
|-------|-----------|-----------------|------------------------------------------------------------|
| INP   | in        | -0.03 to 5.03 V | shunt high side, 10 ohm source                             |
| INN   | in        | -0.03 to 5.03 V | shunt low side, 10 ohm source, INP - INN within +-30 mV    |
| OUTP  | out       | VDD/2 +- 0.3 V  | differential output, 20 pF to VSS, VSS in power-down       |
| OUTN  | out       | VDD/2 +- 0.3 V  | differential output, 20 pF to VSS, VSS in power-down       |
| CLK   | in        | 0/VDD           | 1.6 MHz, must run while awake                              |
| PD    | in        | 0/VDD           | power-down, active high, asynchronous                      |
| READY | out       | 0/VDD           | high once the output has settled after PD is released      |
| IBIAS | in        | up to VDD       | 1 uA sourced into the pin while awake, open in power-down  |
| VDD   | supply    | 1.62 to 1.98 V  | single supply                                              |
| VSS   | supply    | 0 V             | ground and substrate                                       |

## 3. Results

The table below gives the worst figure of each row at each corner (tt at 1.8 V and 27 C, ss_cold at
1.62 V and 0 C, ff_hot at 1.98 V and 100 C). Every figure comes from the schematic, simulated in the
`.ci/run` sign-off run of this tree (`signoff run signoff/crux_shunt.toml`), and the bench named in the
last column made it. The wake currents at ss_cold and at ff_hot with 5 V were read from that run's
waveforms by the present post script, which no longer stops where READY stays low. The `ss_cold` and `ff_hot` currents of `supply_current` are shown for reference,
because that row holds at tt only. Bold figures miss their limit and stand in `signoff/pending`. Rows
with mismatch take the worst of 5 fixed-seed samples, and `dc` the worst of the common modes 0, 2.5 and
5 V. The noise is an estimate from `.noise` on the unchopped loop held in phase 1, with the on-resistance
noise of the input switches added, because ngspice has no periodic noise analysis.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Step gain, 20 mV step at 2.5 V (function) | 19.9 to 20.1 V/V | 20.016 | 19.962 | 19.960 | `typ` |
| Input offset, worst of 3 common modes x 5 samples | <= 50 uV | **129.0** | **102.7** | **128.3** | `dc` |
| Gain error, worst of 3 common modes x 5 samples | <= 0.5 % | 0.343 | 0.315 | 0.347 | `dc` |
| CMRR, 0 to 5 V, worst of 5 samples | >= 100 dB | 125.8 | 125.0 | 132.2 | `cmrr` |
| Input noise, 80 to 120 kHz (estimate from .noise) | <= 60 nV/rtHz | 31.6 | 29.7 | 35.5 | `noise` |
| Wake-up to 0.1 % of full scale, worst of 0 and 5 V | <= 100 us | 48 | 49 | **109.5** | `wake` |
| Settling error at READY, input-referred | <= 30 uV | 0.73 | **no READY** | **no READY** (6.9 at 0 V) | `wake` |
| Phase margin, differential loop | >= 55 deg | 86.9 | 86.8 | 86.8 | `loop` |
| Phase margin, output CM loop | >= 55 deg | 67.6 | 68.7 | 66.3 | `loop` |
| Phase margin, first-stage CM loop | >= 55 deg | 99.3 | 99.8 | 98.4 | `loop` |
| Supply current, awake | <= 70 uA (tt) | 54.4 | 56.2 | 59.6 | `wake` |
| Supply current, power-down, CLK running | <= 200 nA | 0.26 | 0.25 | 1.62 | `wake` |
| Output ripple at 100 kHz, peak (stretch) | <= 2 mV | **5.45** | **5.29** | **6.00** | `dc` |
| First-stage Gm1 (own row) | >= 170 uS | 202.8 | 214.9 | 186.8 | `gm1` |

Not yet judged: the drawn core after extraction, the real-number model (closed-loop gain agreement and
INL), and the sequencer's own bench and OpenROAD flow. `signoff/pending` lists them with the rows above
that miss.


## 4. Use

A fresh machine needs two commands. `make typ` netlists the leaves, synthesises the sequencer and
simulates the whole amplifier at the typical corner with a 20 mV step on a 2.5 V common mode, and
prints the step gain. `make test` builds everything from source, runs the Tcl tests, runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

```
make typ
make test
```

`make wake` prints the wake-up time, and `make sim BENCH=dc CORNER=ss_cold` runs any bench at one
corner. `make layout` draws the core `crux_front` in Magic, extracts it and prints its clock couplings
to vgp and vgn; `signoff run signoff/crux_front.toml` checks it with netgen. Two longer runs are make
targets whose results are recorded in `doc/`: `make mc` runs `dc` at tt and 2.5 V for 30 further
mismatch draws, and `make crossings` runs each block's shortest bench at the corners between the locked
ones (`bench/crossings.toml`).

The project needs the tools of the machine image: xschem, ngspice, Yosys with `read_slang`, Magic,
netgen, Tcl with tcllib, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` judges
every row of `signoff/crux_shunt.limits.toml` at every corner and prints one verdict as its last line.
Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is the list of what is not met yet.

## 5. Files

The sources are laid out as shown in the table below.

| Folder       | Contents                                                        |
|--------------|-----------------------------------------------------------------|
| `xschem/`    | leaf schematics and symbols                                     |
| `spice/`     | the hand-written levels `crux_opamp` and `crux_shunt`           |
| `rtl/`       | the sequencer in SystemVerilog                                  |
| `bench/`     | the sign-off benches, and block testbenches in `bench/blocks/`  |
| `scripts/`   | synthesis, the netlist converter, the bench measurements, and the layout, extraction and coupling scripts of `crux_front` |
| `signoff/`   | the sign-off configuration, the locked limits and `pending`     |
| `tests/`     | Tcl tests, with own inputs in `tests/cases/`                    |
| `doc/`       | block ports, the review table, design notes, CPU time, the sweep records and the layout picture |
