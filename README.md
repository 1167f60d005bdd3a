# anotank-pll

anotank-pll is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It is the forwarded-clock source
on the transmit side of a die-to-die link: it multiplies a 245 to 255 MHz reference by 16 to give 3.92 to
4.08 GHz into 200 fF, with a 4 MHz loop bandwidth. The oscillator is a wideband LC core with a 4-bit
band-switched MIM bank, a cross-coupled pair split into binary legs that follow the band code, and a
varactor split into AC-coupled slices at stepped biases so that its gain stays even across the control
window.

```
 REF -> refbuf -+------------> pfd --UP/DN--> cp ---+-- VCTRL --> vco_core <-> coil (pi model)
                |               ^          ^ T[3:0] +- lpf        ^ B[3:0]    |
                +-> div4 -> CLK |          |        +- vforce     |           +-> outbuf -> CLKOUT
                                +--- div16 (div2_cml, cml2cmos, three tspc_div2) <-+
                                     FB --> div4 --> PRE
```

The control logic (rtl/, SystemVerilog) runs start-up, the counting band search, the gain count and
trim, and lock detection, and is checked in Icarus against a table model of the analog blocks
(doc/control.rst). It is not yet joined to the transistor loop. The loop and model benches preset the
band and trim that the logic's own rules (lib/calibration.tcl) pick from the corner's fits: bands 6, 4
and 8 at tt, ss and ff for a 250 MHz reference.

## Results

Figures at the typical corner (tt, 1.8 V, 27 C) from the schematics with junction areas and wire-load
estimates, each from `signoff sim signoff/pll.toml BENCH --corner tt`: the start-up row on 2026-12-21,
the oscillator, pump, buffer, loop and model rows on 2026-12-22, with band and trim from the logic's
rules and the model's pump fitted on the real filter. Figures in brackets for ss and ff come from the
clean-clone CI of 2026-12-22 at commit bdd1d01, whose tt figures are the same.
The model rows run the behavioural loop fitted to those schematics. signoff/pending lists every open
row with its best figure. The model's own loop figures at the band used at 250 MHz are a crossover of
3.38 MHz and 65.4 deg at tt and 2.74 MHz and 68 deg at ss, so the trim, aimed at the plan's pump
current, leaves the loop slow now that the pump is read on the real filter.

| row | limit | tt | source |
|---|---|---|---|
| band cover | 3.92 to 4.08 GHz | 3.497 to 4.452 GHz | vco bench, schematic |
| adjacent band overlap | >= 30% of a step | 275% | vco bench, schematic |
| tank swing, differential peak | 0.5 to 1.3 V | 0.735 to 0.877 V | vco bench, schematic |
| divider miscounts | 0 | 0 | vco bench, schematic |
| reference spur | <= -42 dBc | -53.0 dBc (ss -53.6, ff -52.7), oscillator on VCTRL, code 8 | pump bench, schematic |
| static phase error | <= 40 ps | 13.2 ps (ss 10.7, ff 21.9) | pump bench, schematic |
| static phase error, 16 mismatch samples | <= 40 ps | 15.6 to 49.2 ps (three misses) | pump bench, schematic |
| pump charge, first against tenth cycle of a train | <= 5% | 30.8% (ss 46.6, ff 22.3) | pump bench, schematic |
| pump charge against held current | <= 5% | 38.3% (ss 50.3, ff 29.2) | pump bench, schematic |
| dummy-node standing error | <= 3 mV | 1.26 mV (ss 0.84, ff 1.35); 3.4 to 20.5 mV in 16 samples | pump bench, schematic |
| output duty into 200 fF | 45 to 55% | 50.6 to 50.9% | buffer bench, schematic |
| output duty, 16 mismatch samples | 45 to 55% | 49.9 to 51.5% | buffer bench, schematic |
| start-up of bias and oscillator | <= 1000 ns | 214 ns | startup bench, schematic |
| lock ratio after 40 cycles | <= 500 ppm | 105.6 ppm (ss 775.9, open; ff 364.9) | loop bench, schematic |
| residual after 40 cycles, against the run without the step | <= 40% | 13.9% (ss 14.3, ff 13.7) | loop bench, schematic |
| correction sign | 1 | 1 | loop bench, schematic |
| model agreement | <= 20% | 20.5% (ss 32.9, ff 5.1; open) | loop bench, schematic against model |
| power in lock, 200 fF load | <= 36 mW | 19.2 mW (ss 16.9, ff 21.8) | loop bench, schematic |
| settling from presets, 1 ns step | <= 10 us | 0.58 us (ss 0.82, ff 0.16) | model bench, model |
| random jitter, 10 kHz to 100 MHz (estimate) | <= 1.5 ps | 0.195 ps (ss 0.279, ff 0.140) | model bench, model fitted to schematic .noise and kicks |
| control logic cases | 0 failures | 0 of 40 | logic bench, RTL |
| outputs unknown after reset | 0 | 0 | reset bench, RTL |

Lock time from reset, bandwidth and phase margin are not computed yet, and the vco_core layout, the
logic's OpenROAD flow and two of the three planted faults are not built yet.

## Use

```
make lock      # netlists, model, then the whole transistor loop at tt and its figures
make check     # what CI runs: measurement tests, then signoff run on every configuration in signoff/
make curves    # eleven points a band and the VCTRL capacitance at tt (CORNER=ss or ff for the others)
```

The vco bench that CI runs reads three points a band, as many as its rows need; `make curves` reads
eleven, the slope spreads and the VCTRL capacitance, for the tuning plot and doc/design_notes.rst. `make plots` draws doc/plots/
from the newest tt runs of `make curves` and of the loop bench.

## Tools

The project needs, on the machine: `signoff` (the sign-off command), ngspice 45, xschem, OpenVAF, Icarus
Verilog (`iverilog`), Tcl 8.6 with tcllib, Python 3 with numpy (the jitter budget), and the sky130A PDK
under `$PDK_ROOT`. `.ci/run` installs the Debian packages it uses (make, tcl, tcllib, python3,
python3-numpy) and checks that the rest is present. `make plots` also needs gnuplot (Debian gnuplot-nox).
No package had to be substituted.

`signoff run signoff/pll.toml` judges every row of the specification against the benches at tt, ss and
ff. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints.

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, netlisted to build/netlist/ by `make netlists` |
| spice/ | hand-written levels above the leaves: coil, vco, div16, div4, pll_analog |
| rtl/ | SystemVerilog control logic, one module a file |
| model/ | Verilog-A oscillator of the behavioural loop; the jitter budget |
| benches/ | ngspice decks and Tcl bench scripts named in signoff/pll.toml |
| lib/ | measurement code used by the benches |
| tests/ | tests of the measurement code (`tclsh tests/run.tcl`), cases and planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
