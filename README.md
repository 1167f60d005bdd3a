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

Figures come from the schematics with junction areas and wire-load estimates, each from
`signoff sim signoff/pll.toml BENCH --corner C` on 2026-12-23 unless the row says otherwise. The
model rows run the behavioural loop fitted to those schematics at the same corner. The pump's figures
at ss and ff were read with a pump unit of 10 uA, before the unit was cut to 8.25 uA to centre the
trim table; their tt figures are given at 8.25 uA. signoff/pending lists every open row with its best
figure and the attempts made.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| band cover | 3.92 to 4.08 GHz | 3.4835 to 4.4461 GHz | 3.3747 to 4.2915 | 3.5954 to 4.5622 | vco bench, schematic |
| adjacent band overlap | >= 30% of a step | 282.9% | 154.7% | 360.7% | vco bench, schematic |
| tank swing, differential peak | 0.5 to 1.3 V | 0.805 to 0.825 V | 0.871 to 0.927 | 0.874 to 0.958 | vco bench, schematic |
| divider miscounts | 0 | 0 | 0 | 0 | vco bench, schematic |
| swing at -40 and 125 C, 1.71 and 1.89 V | 0.5 to 1.3 V | 0.773 to 1.063 V | 0.655 to 0.949 | 0.733 to 1.290 | crossing bench, schematic |
| divider miscounts at those crossings | 0 | 0 | 0 | 0 | crossing bench, schematic |
| start-up from a stopped tank | <= 1000 ns | 216 ns | 258.2 | 176.1 | startup bench, schematic |
| restart after a 200 ns tail-off pulse | <= 1000 ns | 25.99 ns | 40.31 | 28.56 | startup bench, schematic |
| VCTRL margin after 165 C of drift | >= 50 mV | not run | -262.6 mV (open) | -250.9 (open) | drift bench, schematic |
| reference spur | <= -42 dBc | -53.8 dBc | -53.6 | -52.7 | pump bench, schematic |
| static phase error | <= 40 ps | 18.2 ps | 10.7 | 21.9 | pump bench, schematic |
| static phase error, 16 mismatch samples | <= 40 ps | 15.1 to 51.6 ps, one sample unread (open) | | | pump bench, schematic |
| pump charge, first against tenth train cycle | <= 5% | 30.5% (open) | 46.6 | 22.3 | pump bench, schematic |
| pump charge against held current | <= 5% | 38.4% (open) | 50.3 | 29.2 | pump bench, schematic |
| dummy-node standing error | <= 3 mV | 1.46 mV | 0.84 | 1.35 | pump bench, schematic |
| dummy-node standing error, 16 samples | <= 3 mV | 2.7 to 19.8 mV (open) | | | pump bench, schematic |
| output duty into 200 fF | 45 to 55% | 50.6 to 50.9% | in CI | in CI | buffer bench, schematic, 2026-12-22 |
| output duty, 16 mismatch samples | 45 to 55% | 49.9 to 51.5% | | | buffer bench, schematic, 2026-12-22 |
| lock ratio after 40 cycles | <= 500 ppm | 1647.8 ppm (open) | 1036.8 (open) | 303.1 | loop bench, schematic |
| residual after 40 cycles, against the run without the step | <= 40% | 13.7% | 25.2 | 18.9 | loop bench, schematic |
| correction sign | 1 | 1 | 1 | 1 | loop bench, schematic |
| model agreement | <= 20% | 22.4% (open) | 39.1 (open) | 11.7 | loop bench, schematic against model |
| power in lock, 200 fF load | <= 36 mW | 20.5 mW | 19.3 | 21.8 | loop bench, schematic |
| bandwidth after trim, 245 to 255 MHz | 3.0 to 5.0 MHz | 3.906 to 3.952 MHz | 3.343 to 3.442 | 3.763 to 4.090 | model bench, model |
| phase margin after trim | >= 55 deg | 59.3 deg | 60.8 | 56.7 | model bench, model |
| bandwidth spread before trim (stretch) | printed | 18.0% | 38.0 | 9.4 | model bench, model |
| settling from presets, 1 ns step | <= 10 us | 0.679 us | 0.714 | 0.543 | model bench, model |
| random jitter, 10 kHz to 100 MHz (estimate) | <= 1.5 ps | 0.232 ps | 0.326 | 0.165 | model bench, model fitted to schematic .noise and kicks |
| control logic cases | 0 failures | 0 of 46 | | | logic bench, RTL |
| outputs unknown after reset | 0 | 0 | | | reset bench, RTL |

The trim table that the model bench prints puts a 250 MHz reference on code 9 at tt, 12 at ss and 7 at
ff, and 245 to 255 MHz on codes 8 to 10, 12 and 13, and 7 and 8, where each step is at most 7.32% of
the current. Lock time from reset is not computed yet, and the vco_core layout, the logic's OpenROAD
flow, a planted fault that moves a model row and the datasheet are not built yet.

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
