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
band and trim that the logic's own rules (lib/calibration.tcl) pick from the corner's fits. The tail of
the oscillator is regulated by an amplitude loop (swing_ctrl) that reads the differential swing against
the tank's own common mode.

## Results

Figures come from the schematics with junction areas and wire-load estimates. The table gives the CI
of 20103c3 (`.ci/run` on a clean clone, 2026-12-24) wherever that run read the row. That CI did not
finish: the pump bench at ff was killed for memory, its tt and ss trains were stopped after 67 minutes
to let the loop benches run, and it was stopped after 120 minutes, once the loop and model benches had ended, before the
start-up bench at ff and the crossing and drift benches ended. Cells marked "sim" come from `signoff sim signoff/pll.toml BENCH
--corner C` on 2026-12-24 on the same design, and cells marked "not run" have no figure on it. The
model rows run the behavioural loop fitted to those schematics at the same corner. signoff/pending
lists every open row with its best figure and the attempts made.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| band cover | 3.92 to 4.08 GHz | 3.4835 to 4.4461 GHz | 3.3747 to 4.2915 | 3.5954 to 4.5622 | vco bench, CI |
| adjacent band overlap | >= 30% of a step | 282.9% | 154.7% | 360.8% | vco bench, CI |
| tank swing, differential peak | 0.5 to 1.3 V | 0.805 to 0.824 V | 0.871 to 0.927 | 0.876 to 0.959 | vco bench, CI |
| divider miscounts | 0 | 0 | 0 | 0 | vco bench, CI |
| swing at -40 and 125 C, 1.71 and 1.89 V | 0.5 to 1.3 V | 0.772 to 1.062 V (sim) | not run | not run | crossing bench |
| divider miscounts at those crossings | 0 | 0 (sim) | not run | not run | crossing bench |
| start-up from a stopped tank | <= 1000 ns | 215.4 ns | 258.5 | 176.1 (sim) | startup bench |
| restart after a 200 ns tail-off pulse | <= 1000 ns | 26.03 ns | 40.49 | 28.81 (sim) | startup bench |
| VCTRL margin after 165 C of drift | >= 50 mV | not a row at tt | not run (-262.6 mV at 4 ps, open) | not run (-250.9 mV at 4 ps, open) | drift bench |
| reference spur | <= -42 dBc | -68.7 dBc (sim) | not run | not run | pump bench |
| static phase error | <= 40 ps | 7.82 ps | 18.86 | 10.80 | pump bench, CI |
| static phase error, 16 mismatch samples | <= 40 ps | 3.62 to 24.48 ps | | | pump bench, CI |
| pump charge, first against tenth train cycle | <= 5% | 15.78% (sim, open) | 19.3 at code 8 (sim, open) | not run | trains bench |
| pump charge against the held train | <= 5% | 32.63% (sim, open) | 28.0 at code 8 (sim, open) | not run | trains bench |
| dummy-node standing error | <= 3 mV | 1.013 mV | 2.173 | 1.567 | pump bench, CI |
| dummy-node standing error, 16 samples | <= 3 mV | 4.31 to 23.21 mV (open) | | | pump bench, CI |
| output duty into 200 fF | 45 to 55% | 50.58 to 50.90% | 50.59 to 50.70 | 50.76 to 50.89 | buffer bench, CI |
| output duty, 16 mismatch samples | 45 to 55% | 49.88 to 51.46% | | | buffer bench, CI |
| lock ratio after 40 cycles | <= 500 ppm | 294.8 ppm | 285.8 | 495.2 | loop bench, CI |
| residual after 40 cycles, against the run without the step | <= 40% | 8.0% | 4.9 | 11.8 | loop bench, CI |
| correction sign | 1 | 1 | 1 | 1 | loop bench, CI |
| model agreement | <= 20% | 15.3% | 20.1 (open) | 9.7 | loop bench against model, CI |
| power in lock, 200 fF load | <= 36 mW | 22.28 mW | 20.73 | 24.03 | loop bench, CI |
| bandwidth after trim, 245 to 255 MHz | 3.0 to 5.0 MHz | 3.909 to 4.190 MHz | 4.130 to 4.292 | 3.984 to 4.300 | model bench, CI |
| phase margin after trim | >= 55 deg | 57.77 deg | 56.91 | 56.09 | model bench, CI |
| bandwidth spread before trim (stretch) | printed | 16.0% | 6.9 | 23.2 | model bench, CI |
| settling from presets, 1 ns step | <= 10 us | 0.684 us | 0.620 | 0.511 | model bench, CI |
| random jitter, 10 kHz to 100 MHz (estimate) | <= 1.5 ps | 0.2499 ps | 0.3259 | 0.1582 | model bench, model fitted to schematic .noise and kicks, CI |
| control logic cases | 0 failures | 0 of 47 | | | logic bench, RTL, CI |
| outputs unknown after reset | 0 | 0 | | | reset bench, RTL, CI |

The trim target is 2300, which puts 245 to 255 MHz on codes 6, 6 and 5 at tt, 9, 9 and 8 at ss and 6,
5 and 5 at ff (model bench, sim), where a step is up to 8.6% of the current. The trains read at tt
only in CI, since at about 73 CPU-minutes a corner they would carry CI past its budget. Lock time
from reset is not computed yet, and the vco_core layout, the logic's OpenROAD flow, a planted fault
that moves a model row and the datasheet are not built yet.

## Use

```
make lock       # netlists, model, then the whole transistor loop at tt and its figures
make check      # what CI runs: measurement tests, then signoff run on every configuration in signoff/
make curves     # eleven points a band and the VCTRL capacitance at tt (CORNER=ss or ff for the others)
make pump-steps # the pump's steady currents and its enable and trim-code steps at tt (CORNER=ss or ff for the others)
make pump-cold  # the pump bench at ff, 1.89 V, -40 C and ss, 1.71 V, -40 C with R and C high, 16 samples each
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
