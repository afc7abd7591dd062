<!-- ------------------------------------------------------------------
     README.md  --  burlock datasheet summary
     ------------------------------------------------------------------ -->

# burlock

burlock is a 2.4 GHz integer-N frequency synthesizer hard macro for the sky130 PDK. It multiplies a
20 MHz reference by 120 and is the carrier source of a 1.8 V ASK transceiver in a wearable
cardio-respiratory monitor, a shirt module that sleeps between short frames. It wakes from
power-down in a fixed sequence of reference cycles and locks in a few microseconds.

The charge pump is current-steering. Its 175 uA are routed either to the loop filter or to a dummy
node and are never switched off, and a folded-cascode unity-gain buffer holds the dummy node at the
control voltage, so the current sources see the same drain voltage in either position.

## 1 Block diagram

```
 IBIAS ──► bias ──► pump, buffer and VCO bias
 ENABLE ─► ctrl ──► EN_BIAS EN_PUMP EN_VCO EN_DIV ────────────────┐        LOCK ◄─ ctrl
             ▲ IN_WINDOW ◄── lock_window ◄── UP/DN               ▼
 REF ──► ref_gate ──► pfd ──► UP/DN ──► cp_core ──► VCTRL ──► loop_filter ──► VTUNE ──► vco ──► vco_buffer ──► OUT (200 fF)
                       ▲                 ▲ VDUMMY ◄── cp_buffer ◄── VCTRL                                 │
                       └──── FB ◄── div15 ◄── tspc_div2 x3 ◄────────────────────── DIVCLK ◄─────────────┘
```

## 2 Pins

The macro has the following pins.

| Pin        | Direction | Function                                                         |
|------------|-----------|------------------------------------------------------------------|
| VDD, VSS   | supply    | 1.7 to 1.9 V                                                     |
| REF        | input     | 20 MHz reference, CMOS levels                                    |
| ENABLE     | input     | asynchronous, high to run, low for power-down                    |
| IBIAS      | input     | 10 uA sunk by the macro from an outside PMOS reference           |
| OUT        | output    | 2.4 GHz carrier, rail to rail into 200 fF                        |
| LOCK       | output    | high once the phase error has stayed in the window for 8 cycles  |

## 3 Results

<!-- results begin -->
No whole sign-off run has been recorded yet.
<!-- results end -->

## 4 Use

Two commands set up and check a fresh clone:

```
make typ     # netlists, controller build, closed loop at typical: frequency, control voltage, power
make test    # the measurement scripts' known-answer tests
```

| Target        | What it runs                                                                 |
|---------------|------------------------------------------------------------------------------|
| `make typ`    | the whole synthesizer closed-loop at typical (bench synth)                   |
| `make test`   | pytest on measure/ and the bench scripts                                     |
| `make signoff`| `signoff run signoff/burlock.toml`, every bench at every corner              |

`make model`, `make layout`, `make logic` and `make sweeps` are not built yet and stop with an
error. Every part of the specification that is not built, and every row not met, is listed in
signoff/pending, which CI prints.

## 5 Tools

The benches run ngspice 45 with the sky130 models, xschem writes the leaf netlists, and Icarus
Verilog runs the controller RTL inside ngspice through d_cosim. Python 3 with numpy and scipy takes
the measurements.

Sign-off uses `signoff`, a tool that the project needs and that is installed on the build machine.
`signoff run signoff/burlock.toml` simulates every bench at the typical, slow and fast corners and
holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 6 Files

| Folder    | Contents                                                              |
|-----------|-----------------------------------------------------------------------|
| xschem/   | leaf cells, one schematic each                                        |
| spice/    | hand-written levels above the leaves: pump, prescaler, divider, burlock |
| rtl/      | wake-up controller, SystemVerilog                                     |
| bench/    | ngspice decks and the closed-loop bench script                        |
| measure/  | waveform measurements (Python)                                        |
| tests/    | known-answer tests, test inputs (cases/) and outside files (fixtures/) |
| signoff/  | sign-off configuration, locked limits and the pending list            |
| doc/      | datasheet, design review and design failures                          |
