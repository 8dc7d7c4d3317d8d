# inshape

inshape is a Python library that draws SKY130 5 V analog layout primitives with klayout.db and proves them in one block, a capacitor-less LDO (2.1 V to 3.6 V in, 1.8 V out, 50 uA to 20 mA, 100 pF to 500 pF) compensated by a current amplifier. Each primitive is one module that writes one GDS cell and one SPICE subcircuit with the same ports from the same arguments.

## 1. Set-up

Two commands are needed.

    make        # virtual environment in .venv, every layout and netlist into build/, the committed sizing report
    make test   # check of the design point, own tests, then signoff run signoff/ldo.toml, then signoff/pending

The project needs the tool `signoff` on PATH, with Magic, Netgen, KLayout, ngspice (with its vlnggen script), yosys, Icarus Verilog (iverilog and vvp) and Verilator, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs a missing tool from its Debian package where it has one. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending, which `make test` prints.

The library is split into five subpackages, listed below from the bottom up. A subpackage imports only those above it in the table, and `tests/test_layers.py` holds that order.

| Subpackage          | Modules                                                        | Imports              |
|---------------------|----------------------------------------------------------------|----------------------|
| inshape.core        | rules, draw, devices, guard, spice, ngspice, magicext          | nothing of inshape   |
| inshape.primitives  | mos, diffpair, mirror, passarray, mimarray, divider, ptap_ring, nwell_ring, cells | core |
| inshape.checks      | ringcheck, ringnet, paircheck                                  | core                 |
| inshape.sizing      | oppoints, loopmodel, damping, point, search, design_point.toml | core, primitives     |
| inshape.regulator   | schematic, bias, control, ldo                                  | all of the above     |

`python -m inshape.build` sits above them all, because the Cc and Cm arrays among the signed-off cells follow the design point.

## 2. Primitives

The signed-off cells are listed below, each with its use in the regulator. The units of mimarray_cc and mimarray_cm follow the design point and are those that Section 2.2 gives for the design point of commit 08da176.

| Cell           | Module        | Arguments                         | Ports              | Use in the regulator  |
|----------------|---------------|-----------------------------------|--------------------|-----------------------|
| nfet_f3        | mos           | nfet, 3 fingers of 2 um by 1 um   | D G S B            | device core           |
| pfet_f4        | mos           | pfet, 4 fingers of 4 um by 0.5 um | D G S B            | device core           |
| pfet_f1_bare   | mos           | pfet, 1 finger of 0.42 um by 0.5 um, no dummies | D G S B | device core     |
| diffpair       | diffpair      | nfet, 4 fingers a side, 10 um by 4 um | D1 D2 G1 G2 S B | EA input pair         |
| diffpair_w5l1  | diffpair      | nfet, 8 fingers a side, 5 um by 1 um  | D1 D2 G1 G2 S B | second size           |
| diffpair_min   | diffpair      | nfet, 4 fingers a side, 0.42 um by 0.5 um | D1 D2 G1 G2 S B | smallest size |
| diffpair_p     | diffpair      | pfet, 4 fingers a side, 4 um by 1 um  | D1 D2 G1 G2 S B | PMOS pair             |
| mirror_n8      | mirror        | nfet 1:8, units of 4 um by 4 um   | IN OUT S B         | CA output mirror      |
| mirror_p1      | mirror        | pfet 1:1, units of 4 um by 4 um   | IN OUT S B         | CA fold, EA load      |
| mirror_n3      | mirror        | nfet 1:3, units of 2 um by 1 um   | IN OUT S B         | second size           |
| mirror_p2      | mirror        | pfet 1:2, units of 6 um by 0.5 um | IN OUT S B         | second size           |
| mirror_p5_min  | mirror        | pfet 1:5, units of 0.42 um by 0.5 um | IN OUT S B      | smallest size         |
| passarray      | passarray     | pfet, 300 fingers of 10 um by 0.5 um in 6 rows, 25 mA | D G S B | pass device   |
| passarray_w5f24 | passarray    | pfet, 24 fingers of 5 um by 0.5 um in 2 rows, 2 mA | D G S B    | second size           |
| mimarray_cc    | mimarray      | Cc of the design point, 1 by 1 unit of 28.65 um by 28.655 um | TOP BOT | Cc         |
| mimarray_cm    | mimarray      | Cm of the design point, 4 by 4 units of 26.135 um by 26.135 um | TOP BOT | Cm         |
| mimarray_2x3_dummy | mimarray  | 2 by 3 units of 5 um by 5 um, dummy ring | TOP BOT     | second size           |
| divider        | divider       | ratio 2/3, 6 under 3 units of 2.85 um by 55.81 um | TOP MID BOT B | feedback divider |
| divider_1_2    | divider       | ratio 1/2, 2 under 2 units of 1.41 um by 6.735 um | TOP MID BOT B | second ratio   |
| ptap_ring      | ptap_ring     | 10 um by 10 um inside             | VSS                | ring alone            |
| ptap_ring_4x2  | ptap_ring     | 4 um by 2 um inside               | VSS                | second size           |
| nwell_ring     | nwell_ring    | 10 um by 10 um inside             | VPWR               | ring alone            |
| nwell_ring_4x2 | nwell_ring    | 4 um by 2 um inside               | VPWR               | second size           |

Every transistor is a finger of nfet_g5v0d10v5 or pfet_g5v0d10v5 in a row of fingers that share source and drain regions. Fingers come in pairs around a drain, the pairs are placed in a common-centroid order, and one dummy finger with its gate on B closes each end of the row. The differential pair takes either device (kind nfet or pfet). Every region and gate is brought down on met1 through a stack of met2 tracks and drops a via on each track of its own net. The row and its tracks sit inside a p-tap ring (NMOS) or an n-tap ring in n-well (PMOS).

The pair's track order is B, D1, S, G1, G2, S, D2, B, which reads the same from both ends once the halves are swapped, so each half has its partner's neighbours. S lies between each drain and its gate to keep met2 coupling off the drain-gate capacitance. The mirror's order is IN, S, B, OUT, which keeps OUT away from the IN track and the gate row.

The subcircuit repeats one instance for each finger and never uses m=. Each instance carries as, ad, ps and pd from the drawn regions. A region shared by two fingers is split evenly between them, and the perimeter includes the gate edges, as the kit's models expect (permod = 1).

### 2.1 Pass array

The pass device is an array of pfet_g5v0d10v5 fingers of L = 0.5 um with no dummies, so its width is exactly fingers times w. The fingers are placed in rows, and a row longer than about 28 um is split by n-tap columns so that every p+ diffusion lies within 15 um of a tap contact (Magic's LU.3). met1 covers every source and drain region along the whole finger and is joined by via1 and via2 to met3 straps that cross the row. The source straps come from a met3 bus on the left and the drain straps from one on the right, and the poly of each finger is contacted at both of its ends by a met1 strap shared with the next row. The well sits in an n-tap ring (B) and a p-tap ring outside it, which carries no port and which Magic extracts as the substrate.

Straps and buses are sized for the design current at 125 C. The kit gives DC limits only at a junction temperature of 90 C, in its standard-cell technology LEF (sky130_fd_sc_hd__nom.tlef), and the project derates them to 125 C by Black's equation with an activation energy of 0.9 eV and a current exponent of 2, a factor of 0.2825. This derating is the project's assumption. The LEF gives no limit for li1 and licon, so their currents are listed without a fraction. Each figure is a bound, in which all current of a bus leaves at its port end, all current of a strap at its bus end and all current of a region through one crossing. The worst fraction of each element's limit is given below, as the header of each subcircuit file lists it after `make`. A size with any fraction over 1 is refused, and the bus is drawn no wider than its current needs unless a width is given.

| Element                  | passarray (25 mA) | passarray_w5f24 (2 mA) |
|--------------------------|-------------------|------------------------|
| licon, source and drain  | 0.0057 mA, no limit | 0.0119 mA, no limit  |
| li1, source and drain    | 0.167 mA, no limit  | 0.167 mA, no limit   |
| mcon                     | 0.061             | 0.126                  |
| met1 strap over a region | 0.324             | 0.324                  |
| via1 at a crossing       | 0.170             | 0.145                  |
| via2 at a crossing       | 0.246             | 0.246                  |
| met3 strap               | 0.493             | 0.226                  |
| met3 bus                 | 1.000 (13.015 um) | 0.996 (1.045 um)       |

### 2.2 MiM array

A MiM array is a grid of cap_mim_m3_1 units of one size in one met3 bottom plate (BOT), with the capm plates 0.84 um apart. Each top plate is contacted by a full via3 array, and one met4 sheet over the active units joins the top plates (TOP). Separate straps across the gaps are not used, because Magic's wide-metal spacing (met4.5a) around the plates leaves no room for them. With the dummy ring on, units of the same size surround the array, and each dummy's top plate is tied to BOT by a via3 row outside its capm. Signoff's lvs drops such shorted devices, so the subcircuit lists only the active units, top plate first.

A unit's value is 2 fF/um2 times (w + 0.15 um)(l + 0.15 um), from the kit's nominal area coefficient and width offset. `mimarray.choose` picks the fewest square or nearly square units, in a nearly square array, that come within 0.5 % of a target, and the Cc and Cm cells are chosen this way from the design point when they are built. Every target from 2.632 fF to 467.8 pF is met. A shape whose ideal unit is larger than 30 um is passed over for one with more units, and a unit is held at 1 um or 30 um only for a target that no shape meets otherwise, at the two ends of that range.

The values below are nominal, from the coefficients. They were computed with `mimarray.choose` on commit 08da176 for the design point written there, and `tests/test_mimarray.py` compares them and the MiM rows of the cell table in Section 2 with the chooser on the committed design point.

| Cell               | Units     | Nominal    | Design point | Error    |
|--------------------|-----------|------------|--------------|----------|
| mimarray_cc        | 1 by 1    | 1.6592 pF  | 1.6593 pF    | -0.007 % |
| mimarray_cm        | 4 by 4    | 22.1088 pF | 22.1094 pF   | -0.002 % |
| mimarray_2x3_dummy | 2 by 3    | 0.3183 pF  |              |          |

Note that signoff's extracted netlist carries about 4.4 % more TOP-to-BOT capacitance than the units (92 fF on a 2.08 pF mimarray_cc and 475 fF on a 10.86 pF mimarray_cm, the cells of an earlier design point, in `signoff run` on the commit that added this section), because Magic's extraction counts the met4-to-met3 overlap across the capm plate that lies between the two metals.

### 2.3 Divider

The divider places res_xhigh_po units of one width and length side by side in a palindromic order, so the lower leg (BOT to MID) and the upper leg (MID to TOP) share one centroid. For a ratio p/q of VMID to VTOP the lower leg has p times m units and the upper leg q - p times m. The regulator's order is D L L U L U L U L L D. A dummy unit with both ends on B closes each end of the row, and signoff's lvs drops it as a shorted dummy. Each leg is a series chain joined by met2 tracks above and below the row, one for each net, inside a p-tap ring that is port B and the third terminal of every unit. The width must be one that Magic extracts as a named device, and the subcircuit carries the drawn length of the resistor body, which is the l that Magic reports.

A unit's resistance at tt is 2 x 188.2 / (weff + 1.41) + 2000 (l - 0.0592) / weff ohm, with weff = w - 0.056 um, from the kit's model. One unit's mismatch sigma is 4.64 % / sqrt(w l), and the ratio's relative sigma is (1 - b) times that times sqrt(1/nL + 1/nU), for a ratio b with nL lower and nU upper units. The regulator's divider gives 0.087 %, or 1.56 mV at VOUT, inside the 3 mV share of the mismatch budget. The ratio below is from Magic's extraction simulated at tt with VTOP = 1.8 V, and the simulated sigma is over 40 samples of the tt_mm models with seed 11, both from `tests/test_divider.py`.

| Cell        | Ratio | Unit      | Ratio at tt | Sigma, hand | Sigma, simulated |
|-------------|-------|-----------|-------------|-------------|------------------|
| divider     | 2/3   | 40.0 kOhm | 0.66677     | 0.087 %     | 0.094 %          |
| divider_1_2 | 1/2   | 10.0 kOhm | 0.50012     |             |                  |

### 2.4 Inputs and writes

The builders refuse the inputs below with an error that names the argument, and write nothing.

| Input                  | Accepted                                                                 |
|------------------------|--------------------------------------------------------------------------|
| cell name              | a letter, then letters, digits and underscores, at most 32 characters    |
| w                      | 0.42 um to 100 um, on the 5 nm grid                                      |
| l                      | 0.5 um to 20 um, on the 5 nm grid (the kit's 5 V models stop at 20 um)   |
| fingers                | 1 to 1000 in a row                                                       |
| ring side              | ring minimum to 1000 um, on the 5 nm grid                                |
| mirror ratio and units | an odd ratio needs units that are a multiple of 4                        |
| pass array             | w of 1.14 um or more, an even finger count in each row, at most 1000 fingers in 1 to 100 rows, a bus no narrower than its current needs and at most 100 um wide, an n-tap ring of at most 1000 um a side inside |
| MiM unit               | 1 um to 30 um a side, 1 to 16 rows and columns                           |
| divider                | w of 0.35, 0.69, 1.41, 2.85 or 5.73 um, l of 0.51 um to 1000 um, a ratio strictly between 0 and 1, at most 200 units |

`python -m inshape.build` and `python -m inshape.regulator.ldo` read the design point (inshape/sizing/design_point.toml) before any cell is built. A file that is missing, is a folder, is not UTF-8 text or is not TOML, a missing key and a value outside the ranges below are refused with one line that names the file and, for a value, its table and key (`[design] k`). The ranges keep every cell that the point sets within its builder's limits.

| Key                                          | Accepted                                               |
|----------------------------------------------|--------------------------------------------------------|
| [design] i_ea                                | 1 uA to 50 uA                                          |
| [design] ib                                  | 50 nA to 5 uA                                          |
| [design] k                                   | 1 to 16                                                |
| [design] unit, [error_amplifier] load_unit   | [w, l] in um, each within its row above                |
| [design] cc, cm                              | a target that `mimarray.choose` can meet (Section 2.2) |
| [error_amplifier] pair_fingers, load_fingers | 4 to 64, a multiple of 4                               |

A cell's GDS and subcircuit are written to temporary files and put in place together, or the old pair is restored. `python -m inshape.build` builds every cell into a staging folder first and installs them all at once, so a failed build leaves the previous set as it was. A folder that cannot be written gives a one-line message and exit status 1.

Rule values live once in `inshape/core/rules.py` under the names of the kit's KLayout deck, or under Magic's names for the 5 V rules that the deck does not check. `tests/test_rules.py` compares each value with the deck and with Magic's technology file.

## 3. Layout checks

`python -m inshape.checks.ringcheck FILE.gds` confirms that every 5 V device sits inside a closed guard ring of the right type, and exits non-zero otherwise. `python -m inshape.checks.ringnet FILE.gds PORT` confirms that a ring-only cell is one net that carries its port label. It stands in for the lvs item of the ring cells, which signoff refuses because their schematic holds no device. The MiM arrays and the dividers hold no transistor, so the ring script has nothing to judge in them. The divider's ring is the third terminal of every resistor and is matched by signoff's lvs.

`python -m inshape.checks.paircheck FILE.gds [CELL]` extracts a pair with Magic, every capacitor kept, and compares its halves. The totals of D1 and D2 and of G1 and G2, and every coupling of one half against its partner's with the halves swapped, must agree within 5 % or 0.5 fF, whichever is larger. It exits 0 on a pass, 1 on a failure and 2 when it cannot run, with one line that names the file or the cell: a missing or unreadable GDS file, a cell that is not in the file, two or more top cells with no cell named, and a cell without the nets D1, D2, G1 and G2, which is not a pair. The cell name must follow the builders' rule of Section 2.4 and is checked before Magic starts. Magic runs in its own folder, and the GDS path reaches its Tcl as one brace-quoted word, so a path that holds a brace or a backslash is refused. The signed-off pairs give the worst differences below (`python -m inshape.checks.paircheck build/gds/CELL.gds` after `make`, on the commit that added this table).

| Cell          | Worst comparison       | Difference |
|---------------|------------------------|------------|
| diffpair      | B to D1 against B to D2 | 0.17 fF   |
| diffpair_w5l1 | B to G1 against B to G2 | 0.09 fF   |
| diffpair_min  | G1 against G2           | 0.10 fF   |
| diffpair_p    | B to G1 against B to G2 | 0.10 fF   |

The IN-to-OUT coupling of the mirrors, from `paircheck.coupling` on the same build, is given below. `tests/test_paircheck.py` holds mirror_n8 to 10 fF.

| Cell          | IN to OUT |
|---------------|-----------|
| mirror_n8     | 7.38 fF   |
| mirror_p1     | 2.09 fF   |
| mirror_n3     | 4.28 fF   |
| mirror_p2     | 2.16 fF   |
| mirror_p5_min | 6.67 fF   |

## 4. Sizing

The sizing code sets the regulator's design point from a small-signal model of its two loops. The model has six nodes (the pass gate, the CA input, VOUT, the gates of the PMOS fold and of the NMOS 1:K mirror, and the gate of the common-gate input), and sympy derives from them the loop gain broken at the EA input, the return ratio of the pass device and that of the CA's output current. The common-gate input's gate is held only by its replica on the level resistor, about 1.8 MOhm at tt, so above a few hundred kHz it follows the CA input through the input's own gate-source capacitance. Three nodes outside the loops multiply the loop gain as plain factors: the EA's PMOS diode nodes, a pole in both halves of the balanced OTA, its NMOS diode node, a doublet because only one half passes it, and the divider tap, whose 80 kOhm (at tt) drives the whole gate capacitance of the EA's input fingers. A second path from the EA input runs through the bias lines: the EA's tail follows the input's common mode and couples through the tail units' gate-drain capacitance into NB, which is mirrored into PB, and PB sets the source of Ib on the common-gate input's gate. It enters the model as a current into that gate, with the poles of NB and PB. The load is a resistor, as the benches draw it, and Cc and Cm follow the corner's MiM coefficient (2.23 fF/um2 at the high corner and 1.78 fF/um2 at the low one, against 2 fF/um2). The element values come from operating-point tables of the kit, so the pass device's gate and drain capacitances are the .ac figures with its drawn junctions, and every unit device has its gm, gds, gmb, capacitances and drain-current noise at each corner, down to 0.15 V across it, where the EA's tail sits at ss_cold.

The commands and files are listed below.

| Command or file                            | Contents                                                                       |
|--------------------------------------------|--------------------------------------------------------------------------------|
| `python -m inshape.sizing.oppoints`               | runs ngspice once for each of the seven corners and writes the two tables      |
| `tests/cases/oppoints_pass.csv`            | pass device (300 fingers of 10 um by 0.5 um) at VIN 2.1 V and 3.6 V and the five loads |
| `tests/cases/oppoints_unit.csv`            | one finger of each kind at four sizes, eight currents and six drain voltages from 0.15 V to 1.2 V |
| `python -m inshape.sizing`                 | searches the EA and CA sizes, sizes Cc and Cm, and prints the report           |
| `python -m inshape.sizing --write`         | also writes `inshape/sizing/design_point.toml` and `doc/sizing_report.rst` (`make sizing`) |
| `python -m inshape.sizing --check`         | fails unless the committed design point is the one found (part of `make test`) |

Line 2 of each operating-point table gives its row count and the sha256 of the lines below it. The generator writes it and every read checks it, so a cut or edited table is refused with one line that names the file.

For each candidate Cm is the least that holds the internal loop's Q at 0.71 (maximally flat) and the least closed-loop damping ratio at 0.538 at all 140 points. A damping ratio of 0.478 gives the 50 degrees of step-equivalent margin that the schematic is sized for, and 0.06 is added because the model's least damping once read up to that much above the loopgain bench's step fit at 50 uA and 200 uA. The mended model below reads at most 0.013 above it at the eight points of its test, and the 0.06 is kept. Cc starts from the no-buffer design equation Ceq = beta gm1 CL tan(55 degrees) / gm2 at 50 uA and 500 pF with Cm + Cgd = K Cc, and the least Cc whose Cm holds 55 degrees there and 45 degrees at every point is kept. The margins, the internal-loop Q and the closed-loop poles are then computed from the full transfer functions at all 140 points. Among the designs that meet every constraint, those that use at most 0.7 of the CA noise, CA offset and gate-gain budgets come first, and then the least capacitance, because at the least capacitance alone (Ib of 500 nA, 16.7 pF) the dc bench's output sigma came out at 7.97 mV of its 10 mV. The report also gives the margin with K cut to a quarter, the plain-Miller capacitance for the same margin and the least-capacitance design. The bias current at each corner is taken from the bias generator's own test, relative to tt, and the report lists it. The bias generator draws about 9.9 of its own units from VIN (2.49 uA with units of 250 nA and 4.73 uA with units of 500 nA at tt and 3.6 V in its testbench), so its current follows Ib. It is counted in the quiescent current and held to 5 uA at the corner of the largest bias spread (ff_cold), the budget of Section 1.5 of "inshape architecture" and the limit of `tests/test_bias.py`, and `tests/test_bias.py` compares the sizing figure with its testbench at tt within 10 %.

The model's margins were compared with the loopgain bench's Tian margins at all 140 points of the design point first chosen (Cm of 9.92 pF), from `signoff sim signoff/ldo.toml loopgain --schematic` on commit 33156dc. Without the three outer nodes, the resistive load and the MiM corner the model read up to 16 degrees high. With them it lies within 2.7 degrees everywhere, and its least closed-loop damping ratio lies within 0.06 of the step fit at 50 uA and 200 uA with 500 pF.

At 200 uA that damping ratio read 0.06 to 0.08 high. `tests/test_model_nodes.py` feeds the model with the loopgain deck's own operating point at tt, 3.6 V, 50 uA and 500 pF and compares the outer loop gain with the Tian run, the CA output's return ratio with an .ac of a copy in which the 1:K mirror drives GATE through a Tian probe, and the closed-loop poles with the fit of the load step. Without the common-gate input's gate node the CA's phase reached -180 degrees at 1.32 MHz against 1.04 MHz in the .ac. The gate node and the bias-line path were added to the model. With them the committed point of the time (K = 4, Ib of 250 nA, Cc 1.52 pF, Cm 19.7 pF) read 54.6 degrees and a damping ratio of 0.532 at ff_cold, 3.6 V, 50 uA and 500 pF, under the 55 degrees and 0.538 of its constraints, so the point was sized again with the constraints unchanged. The first search gave K = 2 and Ib of 500 nA, whose bias generator drew 5.18 uA at tt_cold and 6.00 uA at ff_cold, over its 5 uA, so the generator's current became a constraint. The point of commit 08da176 keeps K = 4, Ib of 250 nA and CA fingers of 2 by 4 um, with EA loads of 4 by 8 um, Cc 1.66 pF and Cm 22.1 pF.

The model's least damping ratio at that point is compared below with the step fits of `signoff sim signoff/ldo.toml loopgain --schematic -j 4` on commit 08da176 (tests/cases/loopgain_points.txt, held by `tests/test_model_points.py` to 0.05).

| Point          | 50 uA, model / step | 200 uA, model / step |
|----------------|---------------------|----------------------|
| tt, 3.6 V      | 0.658 / 0.670       | 0.667 / 0.672        |
| ss_cold, 3.6 V | 0.640 / 0.628       | 0.648 / 0.681        |
| ff_cold, 3.6 V | 0.538 / 0.580       | 0.616 / 0.611        |
| tt, 2.1 V      | 0.671 / 0.690       | 0.676 / 0.686        |

The model lies between 0.043 below and 0.013 above the step fit, and its margin within 2.23 degrees of Tian at all 140 loads of that run.

The sizing report sets each lever of the compensation side by side at the point of least damping (ff_cold, 3.6 V, 50 uA, 500 pF): Cm, Cc, Ib and K each grown by half, a bleeder of 150 uA on VOUT and plain Miller compensation. Two of them were run through the loopgain bench on a copy with only the design point changed, at ff_cold, 3.6 V and 500 pF (`signoff sim signoff/ldo.toml loopgain --schematic --corner ff_cold --at vdd=3.6 --at cload=500p` on commit 5088889).

| Lever     | Model damping, 50 uA | Step damping, 50 uA / 200 uA | pm_min_deg |
|-----------|----------------------|------------------------------|------------|
| none      | 0.538                | 0.580 / 0.611                | 57.0 deg   |
| Cc x 1.5  | 0.517                | 0.495 / 0.538                | 51.4 deg   |
| Cm x 1.5  | 0.658                | 0.732 / 0.723                | 63.3 deg   |

Growing Cm damps the light-load pair, and growing Cc makes it ring more, in the model and in the bench alike. Before the mend the model gave Cc the opposite sense (0.538 to 0.548 where the bench went from 0.573 to 0.495, with the design point of commit 8785aaa). The report also prints where the compensation_capacitance stretch row stands: the drawn Cc and Cm come to 23.8 pF against its 4 pF.

## 5. Regulator

`python -m inshape.regulator.ldo` (part of `make`) writes the regulator's netlist, build/spice/ldo.spice, from the committed design point. Every device sits in a cell built by the library's own builders under a name that starts with ldo_, and no element other than a subcircuit instance stays in the cell. The blocks are listed below.

| Block or instance      | Contents                                                                                  |
|------------------------|-------------------------------------------------------------------------------------------|
| EA                     | NMOS diffpair, tail from NB units, PMOS diode loads mirrored 1:1 to a PMOS output, and through an NMOS mirror to an NMOS output, both on GATE |
| CA                     | NMOS common-gate input at CAX biased at about 0.3 V by a replica on xhigh_po units, PMOS 1:1 fold, NMOS 1:K mirror sinking from GATE, PMOS cancelling source of K Ib |
| XPASS, XCC, XCM, XDIVIDER | the pass array, the Cc and Cm arrays (bottom plates on VOUT) and the divider, with the arguments of the signed-off cells |
| ldo_bias (inshape/regulator/bias.py) | VGS over R reference with start-up and power-down, lines NB and PB for unit sinks and sources of Ib |
| ldo_ctrl (inshape/regulator/control.py) | five DVDD-to-VIN level shifters with a VIN-side default, the VIN detector, the RESTART latch, VINOK, the gate hold, the soft-start ladder and the VOUT discharge |

The ports are VIN VSS VOUT VFB VREF DVDD PD SS3 SS2 SS1 SS0 VINOK, and the benches probe the inner nets GATE, REFSS, FBMID, CAX, PDH, NB and PB.

The dc bench (benches/dc.sp) takes the block in ON with PD released and SS = 1111, VFB joined to VOUT, and loads of 36 kOhm and 90 Ohm (50 uA and 20 mA at 1.8 V). The RESTART latch is bistable with PD released, so the bench holds its KEEP node at VIN, the value that a PD pulse leaves, and keeps an operating point only where that source carries under 1 nA, RESTART, PDH and the hold are low, REFSS is near 1.2 V and the EA's inputs agree within 20 mV. The kit's xhigh_po model loses resistance at tens of volts, which gives the soft-start ladder false roots far above VREF, so the bench sets starting points near ON and tries up to four starting points for the pass gate at each load. A run that finds no such point prints failing figures. The gate-node gain is read from an ac load current, because an ac reference would also drive the EA's common mode. The figures below are from `signoff sim signoff/ldo.toml dc --schematic -j 4` on commit 08da176, with the design point of Section 4.

| Corner  | VIN   | VOUT, 50 uA | Iq       | Load regulation | Bias unit | Gate gain, 50 uA / 20 mA |
|---------|-------|-------------|----------|-----------------|-----------|--------------------------|
| tt      | 2.1 V | 1800.6 mV   | 21.12 uA | 2.37 mV         | 255 nA    | 350 / 300                |
| tt      | 3.6 V | 1806.0 mV   | 21.75 uA | 1.79 mV         | 261 nA    | 363 / 408                |
| tt_cold | 2.1 V | 1799.8 mV   | 22.28 uA | 1.83 mV         | 279 nA    | 388 / 325                |
| tt_cold | 3.6 V | 1804.7 mV   | 22.97 uA | 1.34 mV         | 285 nA    | 425 / 453                |
| tt_hot  | 2.1 V | 1802.1 mV   | 19.08 uA | 3.39 mV         | 218 nA    | 276 / 268                |
| tt_hot  | 3.6 V | 1808.4 mV   | 19.66 uA | 2.71 mV         | 222 nA    | 257 / 347                |
| ss_cold | 2.1 V | 1799.5 mV   | 19.57 uA | 1.94 mV         | 247 nA    | 381 / 305                |
| ss_cold | 3.6 V | 1804.6 mV   | 20.17 uA | 1.38 mV         | 253 nA    | 425 / 447                |
| ss_hot  | 2.1 V | 1801.9 mV   | 16.82 uA | 3.52 mV         | 194 nA    | 282 / 254                |
| ss_hot  | 3.6 V | 1808.3 mV   | 17.32 uA | 2.71 mV         | 198 nA    | 271 / 345                |
| ff_cold | 2.1 V | 1800.0 mV   | 25.95 uA | 1.76 mV         | 322 nA    | 395 / 343                |
| ff_cold | 3.6 V | 1804.8 mV   | 26.76 uA | 1.31 mV         | 329 nA    | 424 / 458                |
| ff_hot  | 2.1 V | 1802.2 mV   | 22.18 uA | 3.29 mV         | 251 nA    | 263 / 280                |
| ff_hot  | 3.6 V | 1808.4 mV   | 22.86 uA | 2.72 mV         | 256 nA    | 235 / 348                |

Over 40 mismatch samples at tt the sigma of VOUT is 3.63 mV, against the row's 10 mV, in the same run. The quiescent current, the load regulation and the output sigma are therefore met on the schematic, and they stay on the pending list until the regulator is laid out and extracted. `tests/test_dc_bench.py` compares the quiescent current at tt with the branches counted in bias units plus the divider, bias and control currents, and the load regulation with the gate swing over the EA's gain and the feedback factor, each within a factor of 1.5. The CA's sense is held by `tests/test_ldo.py`, which requires its output current into GATE to lead VOUT by +90 degrees within 20 at 10 kHz (+88.8 degrees at tt and 3.3 V with the design point of commit fdd678d, from `ldo.run_bench`), and `tests/faults/ca_sense_inverted.patch` must fail that check.

Every figure that a bench post script, a block testbench or a test takes from ngspice's `name = value` lines is read by `inshape/core/figures.py`. A figure that is missing, printed twice (even with the same value) or not a finite number stops the check with the file or run and the line, so a repeated run log is refused. Every deck under benches/ sets `set num_threads=1` in its control block before its first analysis, and `tests/test_decks.py` holds this.

### 5.1 Loop gain

The loopgain bench (benches/loopgain.sp) takes the block in ON as the dc bench does and opens the outer loop between VOUT and VFB, the only place outside the cell where it can be opened. At each of the five loads (50 uA, 200 uA, 1 mA, 5 mA and 20 mA) it measures the Tian-probe margin, the broken-loop margin (1 MH from VOUT to VFB, 1 F from the test source into VFB) and a load step of a tenth of the load current. Every analysis runs at a reltol of 1e-4, because the default lets VOUT settle only to about 1 mV, as large as the dip at 50 uA, and the tran's own operating point must land where the checked one did. At 2.1 V and -40 C Newton's method finds no operating point from any start at 50 uA, so the deck allows a hundred source steps. Its post script (benches/loopgain_post.py) fits each step in inshape/sizing/damping.py as a constant, one or two exponentials and one or two pairs, the order read from the record, and converts the least damped pair's damping ratio into the margin of a second-order loop of the same closed-loop damping. A response without ringing reads 76.3 degrees, the margin of critical damping, and a record that does not reach the end of the deck's 5.2 us window fails. pm_min_deg is the lowest of the Tian and step margins, agree_deg the largest Tian-to-broken-loop difference and model_agree_deg the largest Tian-to-model difference over the five loads.

The lowest margins at each load over the seven corners and both VIN limits are listed below, with the damping ratio of the step, from `signoff sim signoff/ldo.toml loopgain --schematic -j 4` on commit 08da176. Every load of every point was found in ON, and the largest misfit of the 140 steps was 0.47 % of its excursion (ss_hot, 3.6 V, 100 pF, 200 uA).

| Load   | C      | Tian, lowest | Where          | Step, lowest     | Where          |
|--------|--------|--------------|----------------|------------------|----------------|
| 50 uA  | 100 pF | 78.6 deg     | ff_cold, 2.1 V | 61.0 deg (0.63)  | ff_cold, 3.6 V |
| 50 uA  | 500 pF | 57.0 deg     | ff_cold, 3.6 V | 57.9 deg (0.58)  | ff_cold, 3.6 V |
| 200 uA | 100 pF | 84.4 deg     | ff_cold, 2.1 V | 71.7 deg (0.85)  | ff_hot, 3.6 V  |
| 200 uA | 500 pF | 76.6 deg     | ff_cold, 3.6 V | 59.9 deg (0.61)  | ff_cold, 3.6 V |
| 1 mA   | 100 pF | 86.2 deg     | ff_cold, 2.1 V | 71.3 deg (0.84)  | ss_cold, 2.1 V |
| 1 mA   | 500 pF | 84.3 deg     | ff_cold, 2.1 V | 70.9 deg (0.83)  | ff_cold, 2.1 V |
| 5 mA   | 100 pF | 86.6 deg     | ff_cold, 2.1 V | 71.1 deg (0.83)  | ss_cold, 3.6 V |
| 5 mA   | 500 pF | 86.0 deg     | ff_cold, 2.1 V | 67.9 deg (0.76)  | ff_hot, 3.6 V  |
| 20 mA  | 100 pF | 86.8 deg     | ff_cold, 2.1 V | 68.6 deg (0.77)  | ff_cold, 2.1 V |
| 20 mA  | 500 pF | 86.6 deg     | ff_cold, 3.6 V | 72.0 deg (0.86)  | ss_cold, 3.6 V |

The phase_margin row is met on the schematic at all 28 points, with pm_min_deg from 57.0 deg (ff_cold, 3.6 V, 500 pF, the Tian margin at 50 uA) to 70.6 deg, so the 50 deg that the schematic is sized for is met everywhere, with 7 deg left for the layout. The broken loop agrees with Tian within 0.13 deg and the sizing model within 2.3 deg, so margin_agreement and model_agreement hold too. The three rows stay pending for the layout item only. The light-load pairs that rang at a damping ratio of 0.31 to 0.36 with an earlier point (Cm of 9.92 pF) now have 0.58 or more, and the ringing step at 5 mA (a damping ratio of 0.47 at ss_cold, 2.1 V and 100 pF with the point of commit fdd678d) now has 0.83 or more. At the well-damped loads (1 mA to 20 mA) the fitted pair moves by up to about 0.1 in damping ratio with the order that the fit takes, so the figures there are less firm than at 50 uA and 200 uA. The `signoff run` of `.ci/run` on a clean clone at commit 5a6dece gave the same figures in its report.json (pm_min_deg 57.01 deg at the lowest, agree_deg at most 0.122 deg, model_agree_deg at most 2.229 deg), and the dc figures of Section 5 with them (Iq 26.76 uA, load regulation 3.52 mV and output sigma 3.63 mV at the worst).

The fault `mirror_ratio_quarter` (tests/faults/mirror_ratio_quarter.patch, the CA's gain cut from K to K/4 by four times the mirror's input fingers, and the cancelling source cut to about a quarter by fingers four times as long) is a listed miss. On a patched copy of commit b7960c6 `signoff sim signoff/ldo.toml loopgain --schematic -j 4` gave a lowest pm_min_deg of 47.5 deg (ff_cold, 3.6 V, 500 pF), so the design still meets the row with the cut, and the sizing model gives 46.2 deg at K/4. The design is not weakened to catch it, so it has no [[fault]] entry, and its unbuilt row in signoff/pending carries these figures.


### 5.2 Compensation capacitance

The compcap bench (benches/compcap.py) is a command bench. It reads the netlist that signoff hands it, flattens the regulator's cell down to the kit devices and sums the nominal value of every cap_mim_m3_1 between CAX and VOUT (Cc) and between GATE and VOUT (Cm), from its w and l as in Section 2.2, so the schematic and the extracted netlist give the same figure for the same drawing. The bias generator's capacitor and any plain capacitor are not counted. It prints cc_pf, cm_pf, ccomp_pf and mim_units, and exits with status 1 when either capacitor is missing or a line cannot be read. `tests/test_compcap.py` compares its figures on the built netlist with the arrays that `mimarray.choose` gives for the design point.

On the schematic of commit b4af2f7, `signoff sim signoff/ldo.toml compcap --schematic` gives 1.659 pF of Cc and 22.109 pF of Cm, 23.768 pF in all, against the 4 pF of the compensation_capacitance stretch row, which is missed by about six times. The sizing report puts the plain-Miller capacitance for the same margin at 36.2 pF, so the current amplifier saves about a third of it here, because Cm carries most of the Miller capacitance that holds the internal loop's damping (Section 4).


### 5.3 Noise

The noise bench (benches/noise.sp) takes the block in ON as the dc bench does, with VFB joined to VOUT and 100 pF of load, and runs .noise from VREF to VOUT at 50 uA and 20 mA, 5 points a decade from 10 Hz to 100 kHz. It prints vn_10k_nv and vn_int_uv, the larger load's density at 10 kHz and its integral, with each load's figure beside them. The kit's res_xhigh_po body is a behavioural resistor to which .noise gives no thermal noise, only its two heads, so the bench adds the body noise of both divider halves and of the soft-start series resistor as noise currents across them, with values read from the operating point. A run off ON, a density that is not a positive number at every point, or a gain from VREF that is not within 0.1 of 1.5 at 10 Hz prints failing figures.

The figures below are from `signoff sim signoff/ldo.toml noise --schematic -j 2` on commit 3b216d4, whose netlist is that of Section 5 (densities at 10 kHz in nV/rtHz, integrals from 10 Hz to 100 kHz in uVrms).

| Corner  | VIN   | 50 uA, 10 kHz | 20 mA, 10 kHz | 50 uA, integral | 20 mA, integral |
|---------|-------|---------------|---------------|-----------------|-----------------|
| tt      | 2.1 V | 160.4         | 159.3         | 48.8            | 46.7            |
| tt      | 3.6 V | 163.0         | 162.7         | 49.9            | 49.2            |
| tt_cold | 2.1 V | 134.8         | 134.1         | 41.2            | 40.3            |
| tt_cold | 3.6 V | 137.3         | 137.1         | 42.2            | 41.8            |
| tt_hot  | 2.1 V | 199.3         | 196.7         | 59.2            | 53.3            |
| tt_hot  | 3.6 V | 202.3         | 201.9         | 60.6            | 59.2            |
| ss_cold | 2.1 V | 140.6         | 139.8         | 43.6            | 42.3            |
| ss_cold | 3.6 V | 143.2         | 143.0         | 44.8            | 44.2            |
| ss_hot  | 2.1 V | 208.3         | 204.5         | 61.7            | 53.7            |
| ss_hot  | 3.6 V | 211.5         | 210.9         | 63.3            | 61.4            |
| ff_cold | 2.1 V | 128.7         | 128.2         | 38.9            | 38.3            |
| ff_cold | 3.6 V | 131.3         | 131.1         | 39.7            | 39.4            |
| ff_hot  | 2.1 V | 189.5         | 187.7         | 56.5            | 52.4            |
| ff_hot  | 3.6 V | 192.4         | 192.1         | 57.7            | 56.6            |

noise_density is met on the schematic at every corner and VIN, 211.5 nV/rtHz at the worst (ss_hot, 3.6 V) against 250, and stays pending for the extracted netlist only. The noise_integrated stretch row is met, 63.3 uVrms at the worst against 120.

`tests/test_noise_hand.py` runs the bench at tt and 3.6 V, reads each device's gm from the operating point and builds the density at 10 kHz by hand: thermal noise of 4kT (2/3) gm, flicker from the operating-point table, the divider and soft-start resistors, and the CA term 1.5 sqrt(K^2 sum(i_in^2) + sum(i_out^2)) / gm1. The hand value is 163.7 nV/rtHz against 163.0 from .noise, with the CA term the largest (109.5), then the EA's flicker (72.7), the soft-start resistor (61.0), the divider (54.6) and the EA's thermal noise (53.3). Without the CA term the comparison moves from 0.996 to 1.339 and still holds within the factor of 1.5. The same test lists each device's share of the output power and fails if the negative shares, which the kit gives a fully-on nfet_g5v0d10v5, exceed 1e-3 of it. In ON they come only from logic pull-downs in the control block, at most 4.2e-9 of the output power, and every switch on an analog net is off.


### 5.4 Supply rejection and steps

The psrr, loadstep and linestep benches take the block in ON as the dc bench does, with VFB on VOUT and 100 pF of load (loadstep takes the row's load capacitance). psrr runs one .ac point at 1 kHz from VIN to VOUT at 50 uA and 20 mA and prints psrr_1k_db, the lower of the two. loadstep steps a load of 0.5 mA to 20 mA and back with 1 us edges and prints undershoot_mv, overshoot_mv and the settling time of each edge. linestep, which no row judges, so that `signoff run` leaves it out and only `signoff sim` runs it, steps VIN by 0.5 V with 1 us edges from the run's VIN towards the middle of the range and back (2.1 V to 2.6 V, 3.6 V to 3.1 V) at 50 uA and 20 mA, and prints the largest deviation of VOUT and the settling time at each load. The settling time runs from the start of an edge to the last time VOUT is more than 18 mV (1 % of 1.8 V) from its settled level, which each bench takes from the operating point at the new load or VIN. The step benches' post script (benches/steps_post.py) reads the records, checks that each tran starts within 1 mV of the checked operating point and ends inside the band, and prints failing figures for a run off ON.

The worst figures over the seven corners and both VIN limits are listed below, from `signoff sim signoff/ldo.toml BENCH --schematic -j 2` on commit 83aea58 (loadstep and linestep with `--at vdd=2.1,3.6`), whose netlist is that of Section 5.

| Figure                          | Worst     | Where        | At tt, 3.6 V |
|---------------------------------|-----------|--------------|--------------|
| psrr_1k_db (lower load)         | 35.2 dB   | ss_hot, 2.1 V, 20 mA | 44.8 dB |
| undershoot_mv, 100 pF           | 300.4 mV  | ss_hot, 2.1 V | 170.4 mV    |
| overshoot_mv, 100 pF            | 350.0 mV  | ss_hot, 3.6 V | 248.1 mV    |
| load-step settling              | 7.31 us   | ss_hot, 2.1 V, step up | 3.32 us |
| line-step deviation             | 364.6 mV  | ss_hot, 2.1 V | 306.9 mV (50 uA) |
| line-step settling              | 8.08 us   | ss_hot, 2.1 V, 20 mA | 3.99 us |

The psrr stretch row (40 dB) is missed at tt_hot, ss_hot and ff_hot with 2.1 V (36.9 dB, 35.2 dB and 38.6 dB), and met elsewhere (47.5 dB at the best, ff_cold and 3.6 V). The undershoot stretch row (200 mV), which signoff runs at each corner's own VIN, is missed at 3 of the 7 corners (ss_hot 300.4 mV, and tt_hot and ff_hot), and of the 14 runs at 2.1 V and 3.6 V 7 are over 200 mV, at the hot corners and at tt with 2.1 V (201.9 mV). With the outer loop open VOUT follows VIN (a gain of 0.99 at 50 uA and 0.91 at 20 mA at 1 kHz), because the gate follows VIN and Cm ties VOUT to the gate, so the rejection is the loop gain alone, and both rows fall where the EA's gain is lowest, at 125 C and 2.1 V.

`tests/test_benches_hand.py` compares each figure at tt and 3.6 V with a hand value or a second simulation. psrr_1k_db agrees with |1 + T| at 1 kHz from the Tian run within 0.8 dB and with the broken loop's supply gain over |1 + T| within 0.02 dB. Undershoot and overshoot agree with the gate swing from 0.5 mA to 20 mA (0.344 V) times the first-order ramp error (1 - e^-x) / x, with x = 2 pi f_c 1 us and f_c the Tian crossover at 20 mA, within a factor of 1.26, and with a second simulation that drives the step from its own source within 0.1 %. The line-step deviation agrees with 0.5 V times the same factor within 8 %. Two hand values that the plan names do not fit this design and are listed misses in that file: the pass device's gds over the loop gain gives 51.9 dB and 56.6 dB against 44.8 dB and 44.9 dB, because the gds path carries only 0.44 and 0.24 of VIN to VOUT, and the load step times the crossover's time over the load capacitance gives 190 V against 170 mV, because Cm makes the pass device take up the load within the edge, and the capacitor supplies only about 17 pC of the 10 nC of the step.

### 5.5 Status of the rows

The rows of the specification and the project's own rows stand as follows on the schematic, with the worst figures that the report.json of `.ci/run` on a clean clone at commit 9d76b28 gives, and those of dropout and regulated_output from the `signoff run` of Section 5.7. Every binding row stays pending for the extracted netlist, because the regulator is not laid out yet.

| Row                      | Limit            | Schematic, worst   | State                                  |
|--------------------------|------------------|--------------------|----------------------------------------|
| phase_margin             | at least 45 deg  | 57.0 deg           | met; pending for the layout            |
| quiescent_current        | at most 80 uA    | 26.76 uA           | met; pending for the layout            |
| load_regulation          | at most 15 mV    | 3.52 mV            | met; pending for the layout            |
| output_sigma             | at most 10 mV    | 3.63 mV            | met; pending for the layout            |
| noise_density            | at most 250 nV/rtHz | 211.5 nV/rtHz   | met; pending for the layout            |
| dropout                  | at most 300 mV   | 133.4 mV           | met; pending for the layout (Section 5.7) |
| regulated_output         | 1710 mV to 1890 mV | 1802.2 mV to 1804.4 mV | met; pending for the layout      |
| startup, startup_off     | 1710 mV to 1890 mV; at most 100 mV |  | startup_off failing on the schematic when VIN rises in 10 us, with VOUT above 100 mV before enable; no bench yet |
| supply_dip               | at most 1890 mV  |                    | failing on the schematic for a fast dip of VIN that stays above the detector's falling threshold, where VOUT follows VIN as it returns; no bench yet |
| margin_agreement         | at most 10 deg   | 0.122 deg          | met; pending for the layout            |
| model_agreement          | at most 10 deg   | 2.229 deg          | met; pending for the layout            |
| psrr (stretch)           | at least 40 dB   | 35.2 dB            | missed at the hot corners with 2.1 V   |
| undershoot (stretch)     | at most 200 mV   | 300.4 mV           | missed at 3 of 7 corners               |
| compensation_capacitance (stretch) | at most 4 pF | 23.768 pF   | missed                                 |
| noise_integrated (stretch) | at most 120 uVrms | 63.3 uVrms     | met                                    |
| area (stretch)           | at most 60000 um2 |                   | not measured, no layout                |


### 5.6 Sequencer

The enable and soft-start sequencer (rtl/sequencer.v) is synthesisable Verilog in the DVDD domain. Its ports are clk, rst_n (asserted and released asynchronously), en, vinok, pd and ss[3:0], and its states follow Section 1.6 of "inshape architecture".

| State | PD | SS[3:0]                            | Leaves when                                  |
|-------|----|------------------------------------|----------------------------------------------|
| OFF   | 1  | 0000                               | EN and VINOK are seen together on two edges in a row |
| BIAS  | 0  | 0000                               | 16 cycles have passed                        |
| RAMP  | 0  | 0001, 0011, 0111, 16 cycles each   | SS[3] rises                                  |
| ON    | 0  | 1111                               | EN or VINOK falls, back to OFF               |

EN and VINOK each pass two flops. Counted from the edge on which the later of them rises, PD falls on the 4th rising edge, SS[0] on the 20th (the edge that enters RAMP), SS[1], SS[2] and SS[3] on the 36th, 52nd and 68th, and a falling input sets PD and clears SS on the 3rd edge after it from any state. The two-edge wait in OFF keeps a pulse that one edge samples from releasing PD. The outputs are the state flops themselves, so PD and SS change only on clock edges. `make` synthesises it with yosys (rtl/sequencer.ys, every warning an error, no latch, 39 cells of which 13 are flops). tests/sequencer_tb.v, run by Icarus from `tests/test_sequencer.py`, checks the outputs on every edge of every trial: both orders of EN and VINOK, pulses shorter than a cycle, each input falling in each state and at both ends of each RAMP step, and a reset in each state, 8953 checks that print PASS only when none fails. The same file applies ten mutations to copies of the RTL (BIAS of 15 and 17 cycles, one and three synchroniser stages, SS[0] one cycle late, a fall of VINOK in RAMP or of EN in ON ignored, no two-edge wait, SS not cleared, unreset synchronisers), and the testbench fails each. tests/faults/powerdown_inverted.patch inverts the power-down sense, and the testbench fails on it.


### 5.7 Dropout

`make` also builds the sequencer for ngspice: vlnggen Verilates rtl/sequencer.v into build/sequencer.so, with the caller's compiler flags kept out of the inner build, and `make` stops naming verilator, ngspice or vlnggen where one is missing. The dropout bench (benches/dropout.sp) places it with d_cosim, behind adc and dac bridges into the 1.8 V DVDD domain. Its PD and SS outputs drive the regulator's pins, and VINOK from the block goes back to it. The clock runs at 250 kHz, so each 16-cycle step lasts 64 us. The longest settling inside a step was the first soft-start level's rise from 0 V, within 1 % after 24 us at ss_hot, and the bias settled within 9 us at ss_cold, so every step ends settled as it would with a slower clock. At 20 mA the sequencer takes the block from power-up to ON at the corner's VIN, VIN then moves to 3.3 V, where the bench checks PD, SS and the ON conditions of the dc bench, and VIN then falls at 10 mV/us to 2.4 V and at 2 mV/us below (a slower fall moves vdo_mv by 2.3 mV at most, at ss_hot). It prints vout_mv at VIN = 3.3 V and vdo_mv, VIN - VOUT where VOUT has first fallen 2 % below vout_mv. Where vout_mv lies outside 1.8 V +-5 %, vdo_mv is 3300 - vout_mv, and a start that does not reach ON prints vout_mv = 0 and vdo_mv = 3300.

The figures below are from `signoff run signoff/ldo.toml` on commit 9c740ee (build/signoff/ldo/spec/values.csv).

| Corner  | vdo_mv    | vout_mv at 3.3 V |
|---------|-----------|------------------|
| tt      | 104.8 mV  | 1803.2 mV        |
| tt_cold | 91.1 mV   | 1802.4 mV        |
| tt_hot  | 121.8 mV  | 1804.4 mV        |
| ss_cold | 101.2 mV  | 1802.2 mV        |
| ss_hot  | 133.4 mV  | 1804.3 mV        |
| ff_cold | 82.4 mV   | 1802.6 mV        |
| ff_hot  | 111.5 mV  | 1804.4 mV        |

dropout (at most 300 mV) and the project row regulated_output (1710 mV to 1890 mV) are met on the schematic at every corner and stay pending for the layout item only. `tests/test_dropout.py` compares vdo_mv at tt with a square-law pass device in triode, whose threshold and beta come from the committed table's rows at 20 mA with VSD of 1.8 V and 0.3 V, at the gate level that the bench reads at the crossing (93 mV): 117.3 mV by hand against 104.8 mV, a ratio of 0.89, inside the factor of 1.5. The same file holds the 2 % rule, the 3300 - VOUT rule on both sides of the window and a start with EN held low, which prints the failing figures.

Two faults are planted for the dropout row and both are caught by `signoff run` on commit 9c740ee: tests/faults/gate_to_input.patch shorts the pass gate to VIN in the netlist writer, and tests/faults/powerdown_inverted.patch inverts the sequencer's power-down sense, with the Verilated library built again from the patched RTL.

## 6. Development notes

The figures below were measured on this machine (8 cores). The area figures are from commit 75fe7c4, the build figure from commit 8d23e1f, after the pass array, MiM arrays and dividers were added, and the test and CI figures from commit 1a896c4, with the regulator's netlist and dc bench. The two-core figure is from commit 1e01eb8, before those, with the run pinned to two cores by taskset.

| Figure                                           | Value  | Run                                                        |
|--------------------------------------------------|--------|------------------------------------------------------------|
| `python -m inshape.build`, 23 cells, median of 5 | 1.72 s | `benchmarks/build_time.py` (part of `make bench`)          |
| own tests, `pytest -q tests`                     | 215 s  | inside the CI run below                                    |
| whole CI run, clean clone, empty HOME            | 434 s  | `CI=true HOME=$(mktemp -d) bash .ci/run`                   |
| whole CI run, clean clone, empty HOME, commit 2fb617d | 1137 s, 47 CPU-min | the same, with the loopgain bench and the re-sized point |
| own tests at commit 2fb617d                      | 459 s  | inside that CI run (772 tests)                             |
| whole CI run on two cores, commit 1e01eb8        | 116 s  | `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`    |

`make` prints the committed sizing report, doc/sizing_report.rst, and does not repeat the search; `make test` runs `python -m inshape.sizing --check`, which repeats it. The slowest own tests are the regeneration of one corner of the operating-point tables (24 s), the bias generator's spread over the corners (20 s) and the divider's 40 mismatch samples at five seeds (18 s).

The dc bench was timed on the schematic with `signoff sim signoff/ldo.toml dc --schematic` on the commit that added Section 5, against the 36 CPU-minutes that Section 6.1 of "inshape architecture" gives to all benches at seven corners.

| Run                                            | CPU time   | Command options              |
|------------------------------------------------|------------|------------------------------|
| one dc run at tt                               | 3.6 s      | `--corner tt --samples 0` (two runs, 7.2 s) |
| one loopgain run at tt, 3.6 V, 500 pF, post script included, commit 2fb617d | 32 s | `signoff sim signoff/ldo.toml loopgain --schematic -j 1 --corner tt --at vdd=3.6 --at cload=500p` |
| all 28 loopgain runs, post scripts included, commit ac6ef58 | 26 min | `signoff sim signoff/ldo.toml loopgain --schematic -j 7` (5.5 min wall) |
| all 28 loopgain runs, post scripts included, commit 08da176 | 6.1 min | `signoff sim signoff/ldo.toml loopgain --schematic -j 4` (98 s wall, 354 s user and 14 s system) |
| one dc run at ss_cold, which tries more starting points | 12 s | `--corner ss_cold --samples 0` (two runs, 24 s) |
| all 14 noise runs, commit 3b216d4              | 45 s       | `signoff sim signoff/ldo.toml noise --schematic -j 2` (23 s wall); one run at tt, 3.6 V 2.3 s to 2.7 s |
| all 14 psrr runs, commit 83aea58               | 55 s       | `signoff sim signoff/ldo.toml psrr --schematic -j 2` (29 s wall); one run 2.8 s |
| 7 loadstep runs at each corner's VIN, commit 83aea58 | 42 s | `signoff sim signoff/ldo.toml loadstep --schematic -j 2`; 14 runs at 2.1 V and 3.6 V 87 s; one run 4.1 s |
| all 14 linestep runs, commit 83aea58           | 150 s      | `signoff sim signoff/ldo.toml linestep --schematic -j 2 --at vdd=2.1,3.6` (78 s wall); one run 7.2 s |
| 7 compcap runs, commit b4af2f7                 | 2.4 s      | `signoff sim signoff/ldo.toml compcap --schematic` |
| one dropout run at tt, commit c606dea          | 10.9 s     | `signoff sim signoff/ldo.toml dropout --schematic --corner tt`; all 7 runs 64 s at commit 55763a0 (`-j 2`, 35 s wall) |
| Verilator build of the sequencer, commit c606dea | 7.4 s    | `make -B build/sequencer.so` |
| 40 mismatch samples at tt                      | 2.2 min    | `--corner tt --samples 40`   |
| every corner and VIN and the 40 samples        | 4.2 min    | no options (36 s wall on 8 cores) |

The benches that `signoff run` judges on the schematic take about 14 CPU-minutes at seven corners (dc 4.2, loopgain 6.1, noise 0.8, psrr 0.9, loadstep 0.7 and dropout 1.1, from the runs in the table above), against the 36 CPU-minutes of all benches. linestep, which no row judges, adds 2.5 CPU-minutes only under `signoff sim`. The loopgain's share of the 36 CPU-minutes by its count of runs (28 of about 138) is 7.3 CPU-minutes. At commit ac6ef58 its 28 runs took about 26 CPU-minutes, at commit c5d68dd 6.4 CPU-minutes and at commit 08da176, with the re-sized point, 6.1 CPU-minutes, inside the share, with the same loads, corners and rows. A profile of the deck of commit 33156dc at tt, 3.6 V and 500 pF (ngspice's `rusage time` around each analysis) had given about 10 s for loading the kit's models and re-reading the circuit at each load, 11 s for the five trans and 8 s for the .ac runs and operating points, because every .ac repeats its own operating point. The runs at -40 C and 2.1 V take about twice as long, because their operating points need source stepping. The post script's fit takes 0.2 s a record against 2.3 s before its rewrite, and its sizing model derives only the loop gain, once a run.


The CI run includes creating the virtual environment, which fetches klayout, numpy, sympy and pytest from PyPI.

The sizing figures below were measured on the same machine. The search took 18.7 s on commit 4947bcd, when 48 designs of its grid were sized. Since the EA became a balanced OTA, more EA sizes meet the gate-node gain, and 154 designs are sized at commit 08da176, where the bias generator's budget turns away every Ib of 500 nA and 1 uA. From commit fa2e388 each trial of Cc and Cm is judged on loop coefficients split once into terms of Cc, Cm and Cc Cm and evaluated with numpy, with a figure near its limit judged again on the full path, so the same designs, point and report are found as before.

| Figure                                              | Value   | Run                                              |
|-----------------------------------------------------|---------|--------------------------------------------------|
| `python -m inshape.sizing --write`, one run, commit 12e0738 | 139 s | with `OPENBLAS_NUM_THREADS=1`, as `make` sets |
| `python -m inshape.sizing`, median of 3, commit fa2e388 | 19.6 s | `benchmarks/sizing_time.py`, one thread (`OPENBLAS_NUM_THREADS=1`, `OMP_NUM_THREADS=1`) |
| `python -m inshape.sizing`, median of 3, commit 8973073 | 21.2 s | the same, with the six-node model and the re-sized point |
| `python -m inshape.sizing --check`, one run, commit fa2e388 | 21.5 s | one thread, pinned to one core by `taskset -c 0` |
| `make` on a fresh clone, empty HOME, commit fa2e388 | 17.3 s | `git clone` then `time env HOME=$(mktemp -d) make`, virtual environment included |
| `python -m inshape.sizing.oppoints`, seven corners in parallel | 30 s wall, 174 CPU-s | `python -m inshape.sizing.oppoints --out tests/cases` |

The device cells are compared below with Magic's generator of the kit (`magic::gencell` of sky130_fd_pr__nfet_g5v0d10v5 or pfet_g5v0d10v5 with the same W, L and active fingers, guard ring on, other options at their defaults), by bounding-box area. The dummies' cost is the area that the same row without its two end dummies would save, and the routing's cost is the met2 track band below the row across the ring. The two overlap at the band's ends, so they do not add up exactly. The figures come from `benchmarks/gencell_area.py` (part of `make bench`) on commit 75fe7c4.

| Cell          | inshape um2 | generator um2 | Ratio | Dummies um2 | Dummies % | Tracks | Routing um2 | Routing % |
|---------------|-------------|---------------|-------|-------------|-----------|--------|-------------|-----------|
| nfet_f3       | 53.91       | 26.94         | 2.00  | 16.46       | 30.5      | 4      | 18.60       | 34.5      |
| pfet_f4       | 61.30       | 37.99         | 1.61  | 13.78       | 22.5      | 4      | 14.36       | 23.4      |
| pfet_f1_bare  | 14.23       | 10.44         | 1.36  | 0.00        | 0.0       | 3      | 3.61        | 25.3      |
| diffpair      | 739.05      | 457.27        | 1.62  | 141.23      | 19.1      | 8      | 200.41      | 27.1      |
| diffpair_w5l1 | 289.02      | 171.84        | 1.68  | 29.57       | 10.2      | 8      | 110.67      | 38.3      |
| diffpair_min  | 68.16       | 25.04         | 2.72  | 10.88       | 16.0      | 8      | 40.81       | 59.9      |
| diffpair_p    | 163.98      | 87.89         | 1.87  | 27.85       | 17.0      | 8      | 63.61       | 38.8      |
| mirror_n8     | 735.76      | 522.06        | 1.41  | 71.90       | 9.8       | 4      | 215.39      | 29.3      |
| mirror_p1     | 393.83      | 255.17        | 1.54  | 74.77       | 19.0      | 4      | 109.00      | 27.7      |
| mirror_n3     | 160.90      | 103.92        | 1.55  | 16.46       | 10.2      | 4      | 60.19       | 37.4      |
| mirror_p2     | 92.30       | 63.06         | 1.46  | 16.94       | 18.4      | 4      | 18.28       | 19.8      |
| mirror_p5_min | 117.35      | 72.04         | 1.63  | 8.12        | 6.9       | 4      | 53.54       | 45.6      |

The cells are 1.36 to 2.72 times the generator's area. The generator draws no dummies and no met2 tracks (its gate contacts sit above and below the row), so these two costs make up most of the difference. The symmetric pair stack of eight tracks added 1.04 um of height to each pair (diffpair grew from 692 um2 to 739 um2), and that height pays for the matched halves of Section 3. The smallest cells pay most, because the ring and the track band stay the same while the row shrinks.
