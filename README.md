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
                                +- div16 (div2_cml, cml2cmos, 3 tspc_div2, fbdrv) <+
                                     FB --> div4 --> PRE
```

The control logic (rtl/, SystemVerilog) runs start-up, the counting band search, the gain count and
trim, and lock detection, and is checked in Icarus against a table model of the analog blocks
(doc/control.rst). The model bench runs it in the behavioural loop through d_cosim for the lock time from
reset; it is not yet joined to the transistor loop. The loop and model benches preset the band and trim
that the logic's own rules (lib/calibration.tcl) pick from the corner's fits. The tail of
the oscillator is regulated by an amplitude loop (swing_ctrl) that reads the differential swing against
the tank's own common mode.

## Results

Figures come from the schematics with junction areas and wire-load estimates. The table gives the CI
of 5861f43 (`.ci/run` on a clean clone, 2026-12-26), which ran every row of the table at its corners
but the trains at ss and ff, which come from the CI of b5e2d4b on the same pump with the filter
(6.5 kohm and 34 pF) and the detector's DN reset device (4 um) before, and the 64-sample static error
row, which make static-low gives. The static phase error is read between the REF and FB ports, with
REF from 50 ohm with 50 ps edges, FB from the divider's last stage and both receivers included. The model rows run the behavioural loop
fitted to those schematics at the same corner; its pump takes the gain at lock at every code the
trim picks, read in 20 ps leads and lags about the error where the charge per cycle crosses zero,
and beyond a knee the far gain that 100 and 250 ps chords give. signoff/pending lists every open row
with its best figure and the attempts made.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| band cover | 3.92 to 4.08 GHz | 3.4866 to 4.4410 GHz | 3.3672 to 4.2787 | 3.6088 to 4.5727 | vco bench, CI |
| adjacent band overlap | >= 30% of a step | 274.2% | 162.5% | 370.9% | vco bench, CI |
| tank swing, differential peak | 0.5 to 1.3 V | 0.807 to 0.830 V | 0.873 to 0.926 | 0.853 to 0.954 | vco bench, CI |
| divider miscounts | 0 | 0 | 0 | 0 | vco bench, CI |
| swing at -40 and 125 C, 1.71 and 1.89 V | 0.5 to 1.3 V | 0.772 to 1.063 V | 0.656 to 0.956 | 0.731 to 1.291 | crossing bench, CI |
| divider miscounts at those crossings | 0 | 0 | 0 | 0 | crossing bench, CI |
| start-up from a stopped tank | <= 1000 ns | 216.5 ns | 258.3 | 175.5 | startup bench, CI |
| restart after a 200 ns tail-off pulse | <= 1000 ns | 20.58 ns | 31.88 | 23.92 | startup bench, CI |
| swing before the tail-off pulse | 0.5 to 1.3 V | 0.855 V | 0.891 | 0.770 | startup bench, CI |
| VCTRL margin after 165 C of drift | >= 50 mV | not a row at tt | -214.4 mV (open) | -326.8 (open) | drift bench, CI |
| reference spur | <= -42 dBc | -66.4 dBc | -67.2 | -66.9 | pump bench, CI |
| static phase error, between the REF and FB ports, both receivers included, REF from 50 ohm with 50 ps edges | <= 40 ps | 11.05 ps | 6.27 | 5.68 | pump bench, CI |
| static phase error, 16 mismatch samples, the same | <= 40 ps | 3.30 to 21.68 ps | | | pump bench, CI |
| static phase error at VCTRL 0.4 V, trim code 7, 64 mismatch samples, the same | <= 40 ps | 0.21 to 33.16 ps | | | pump bench, make static-low (not in CI) |
| pump charge, first against tenth train cycle | <= 5% | 21.37% (open) | 27.77 (open) | 17.12 (open) | trains bench, CI (ss and ff: CI of b5e2d4b, with the filter and detector before) |
| pump charge against the held train | <= 5% | 24.25% (open) | 32.78 (open) | 33.99 (open) | trains bench, CI (ss and ff: CI of b5e2d4b, with the filter and detector before) |
| dummy-node standing error | <= 3 mV | 1.586 mV | 1.039 | 1.977 | follower bench, CI |
| dummy-node standing error, 16 samples | <= 3 mV | 1.61 to 19.25 mV (open) | | | pump bench, CI |
| output duty into 200 fF | 45 to 55% | 50.56 to 50.88% | 50.58 to 50.69 | 50.74 to 50.87 | buffer bench, CI |
| output duty, 16 mismatch samples | 45 to 55% | 49.86 to 51.44% | | | buffer bench, CI |
| lock ratio after 40 cycles | <= 500 ppm | 157.1 ppm | 193.0 | 164.4 | loop bench, CI |
| residual after 40 cycles, against the run without the step | <= 40% | 12.5% | 10.4 | 18.1 | loop bench, CI |
| correction sign | 1 | 1 | 1 | 1 | loop bench, CI |
| model agreement | <= 20% | 3.5% | 10.3 | 5.5 | loop bench against model, CI |
| power in lock, 200 fF load | <= 36 mW | 22.31 mW | 20.76 | 24.05 | loop bench, CI |
| bandwidth after trim, 245 to 255 MHz, the pump's gain at lock | 3.0 to 5.0 MHz | 3.765 to 4.035 MHz | 3.702 to 3.867 | 3.964 to 4.280 | model bench, CI |
| phase margin after trim, the same | >= 55 deg | 62.05 deg | 62.50 | 59.57 | model bench, CI |
| bandwidth spread before trim (stretch) | printed | 12.6% | 16.5 | 23.9 | model bench, CI |
| settling from presets, 1 ns step | <= 10 us | 0.600 us | 0.921 | 0.484 | model bench, CI |
| lock time from reset release, 245 to 255 MHz | <= 50 us | 38.719 us | 39.216 | 38.316 | model bench with the RTL through d_cosim, CI |
| random jitter, 10 kHz to 100 MHz (estimate) | <= 1.5 ps | 0.1905 ps | 0.2409 | 0.1242 | model bench, model fitted to schematic .noise and kicks, CI |
| control logic cases | 0 failures | 0 of 47 | | | logic bench, RTL, CI |
| outputs unknown after reset | 0 | 0 | | | reset bench, RTL, CI |

The trim target is 2300, which puts 245 to 255 MHz on codes 6, 6 and 5 at tt, 9, 9 and 8 at ss and 6,
5 and 5 at ff (model bench, sim), where a step is up to 8.6% of the current. A mismatch sample of the pump bench is one pump read at
0.4 V, V_mid and VDD - 0.4 V. CI reads the trains at tt only, since with them at every corner it took
275.4 CPU-minutes against 250 (CI of b5e2d4b). The CI of 5861f43 took 47.6 minutes and 363.4
CPU-minutes on an idle 8-core machine, over the 45 and 250 that CI may use, where the CI of 2be3dbe
took 31.9 and 241.7 on another. Benches that 5861f43 did not touch cost 1.3 to 1.7 times as much on
this machine, and the loop and model benches at tt with the detector before and after it took the
same CPU time side by side here (signoff sim); doc/design_notes.rst gives each bench's cost. The vco_core layout,
the logic's OpenROAD flow, a planted fault that moves a model row and the datasheet are not built yet.

## Use

```
make lock       # netlists, model, then the whole transistor loop at tt and its figures
make check      # what CI runs: measurement tests, then signoff run on every configuration in signoff/
make curves     # eleven points a band and the VCTRL capacitance at tt (CORNER=ss or ff for the others)
make pump-steps # the pump's steady currents and its enable and trim-code steps at tt (CORNER=ss or ff for the others)
make pump-cold  # the pump bench at ff, 1.89 V, -40 C and ss, 1.71 V, -40 C with R and C high, 16 samples each
make static-low # the static error at VCTRL 0.4 V and trim code 7 over 64 mismatch samples at tt (JOBS=8 for 8 runs at once)
```

The vco bench that CI runs reads three points a band, as many as its rows need; `make curves` reads
eleven, the slope spreads and the VCTRL capacitance, for the tuning plot and doc/design_notes.rst. `make plots` draws doc/plots/
from the newest tt runs of `make curves`, of the loop bench and of the model bench (a cold start at 250 MHz).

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
