# inshape

inshape is a Python library that draws SKY130 5 V analog layout primitives with klayout.db and proves them in one block, a capacitor-less LDO (2.1 V to 3.6 V in, 1.8 V out, 50 uA to 20 mA, 100 pF to 500 pF) compensated by a current amplifier. Each primitive is one module that writes one GDS cell and one SPICE subcircuit with the same ports from the same arguments.

## 1. Set-up

Two commands are needed.

    make        # virtual environment in .venv, every layout and netlist into build/, sizing report
    make test   # own tests, then signoff run signoff/ldo.toml, then signoff/pending

The project needs the tool `signoff` on PATH, with Magic, Netgen, KLayout and ngspice, and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending, which `make test` prints.

## 2. Primitives

The signed-off cells are listed below, each with its use in the regulator.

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
| ptap_ring      | ptap_ring     | 10 um by 10 um inside             | VSS                | ring alone            |
| ptap_ring_4x2  | ptap_ring     | 4 um by 2 um inside               | VSS                | second size           |
| nwell_ring     | nwell_ring    | 10 um by 10 um inside             | VPWR               | ring alone            |
| nwell_ring_4x2 | nwell_ring    | 4 um by 2 um inside               | VPWR               | second size           |

Every transistor is a finger of nfet_g5v0d10v5 or pfet_g5v0d10v5 in a row of fingers that share source and drain regions. Fingers come in pairs around a drain, the pairs are placed in a common-centroid order, and one dummy finger with its gate on B closes each end of the row. The differential pair takes either device (kind nfet or pfet). Every region and gate is brought down on met1 through a stack of met2 tracks and drops a via on each track of its own net. The row and its tracks sit inside a p-tap ring (NMOS) or an n-tap ring in n-well (PMOS).

The pair's track order is B, D1, S, G1, G2, S, D2, B, which reads the same from both ends once the halves are swapped, so each half has its partner's neighbours. S lies between each drain and its gate to keep met2 coupling off the drain-gate capacitance. The mirror's order is IN, S, B, OUT, which keeps OUT away from the IN track and the gate row.

The subcircuit repeats one instance for each finger and never uses m=. Each instance carries as, ad, ps and pd from the drawn regions. A region shared by two fingers is split evenly between them, and the perimeter includes the gate edges, as the kit's models expect (permod = 1).

The builders refuse the inputs below with an error that names the argument, and write nothing.

| Input                  | Accepted                                                                 |
|------------------------|--------------------------------------------------------------------------|
| cell name              | a letter, then letters, digits and underscores, at most 32 characters    |
| w                      | 0.42 um to 100 um, on the 5 nm grid (the kit's models are binned to 100 um) |
| l                      | 0.5 um to 100 um, on the 5 nm grid                                       |
| fingers                | 1 to 1000 in a row                                                       |
| ring side              | ring minimum to 1000 um, on the 5 nm grid                                |
| mirror ratio and units | an odd ratio needs units that are a multiple of 4                        |

A cell's GDS and subcircuit are written to temporary files and put in place together, or the old pair is restored. `python -m inshape.build` builds every cell into a staging folder first and installs them all at once, so a failed build leaves the previous set as it was. A folder that cannot be written gives a one-line message and exit status 1.

Rule values live once in `inshape/rules.py` under the names of the kit's KLayout deck, or under Magic's names for the 5 V rules that the deck does not check. `tests/test_rules.py` compares each value with the deck and with Magic's technology file.

## 3. Layout checks

`python -m inshape.ringcheck FILE.gds` confirms that every 5 V device sits inside a closed guard ring of the right type, and exits non-zero otherwise. `python -m inshape.ringnet FILE.gds PORT` confirms that a ring-only cell is one net that carries its port label. It stands in for the lvs item of the ring cells, which signoff refuses because their schematic holds no device.

`python -m inshape.paircheck FILE.gds [CELL]` extracts a pair with Magic, every capacitor kept, and compares its halves. The totals of D1 and D2 and of G1 and G2, and every coupling of one half against its partner's with the halves swapped, must agree within 5 % or 0.5 fF, whichever is larger. It exits 0 on a pass, 1 on a failure and 2 when it cannot run. The signed-off pairs give the worst differences below (`python -m inshape.paircheck build/gds/CELL.gds` after `make`, on the commit that added this table).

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

The sizing code sets the regulator's design point from a small-signal model of its two loops. The model has five nodes (the pass gate, the CA input, VOUT and the gates of the PMOS fold and of the NMOS 1:K mirror), and sympy derives from them the loop gain broken at the EA input, the return ratio of the pass device and that of the CA's output current. The element values come from operating-point tables of the kit, so the pass device's gate and drain capacitances are the .ac figures with its drawn junctions, and every unit device has its gm, gds, gmb, capacitances and drain-current noise at each corner.

The commands and files are listed below.

| Command or file                            | Contents                                                                       |
|--------------------------------------------|--------------------------------------------------------------------------------|
| `python -m inshape.oppoints`               | runs ngspice once for each of the seven corners and writes the two tables      |
| `tests/cases/oppoints_pass.csv`            | pass device (300 fingers of 10 um by 0.5 um) at VIN 2.1 V and 3.6 V and the five loads |
| `tests/cases/oppoints_unit.csv`            | one finger of each kind at four sizes, eight currents and three drain voltages |
| `python -m inshape.sizing`                 | searches the EA and CA sizes, sizes Cc and Cm, and prints the report           |
| `python -m inshape.sizing --write`         | also writes `inshape/design_point.toml` and `doc/sizing_report.rst` (`make sizing`) |
| `python -m inshape.sizing --check`         | fails unless the committed design point is the one found (part of `make`)      |

For each candidate the internal loop is first made maximally flat (Q of 0.71) at the point where it is least damped, by the least Cm that does so. Cc starts from the no-buffer design equation Ceq = beta gm1 CL tan(55 degrees) / gm2 at 50 uA and 500 pF with Cm + Cgd = K Cc, and the least Cc whose flat Cm holds 55 degrees there and 45 degrees at every point is kept. The margins, the internal-loop Q and the closed-loop poles are then computed from the full transfer functions at all 140 points. The report also gives the margin with K cut to a quarter and the plain-Miller capacitance for the same margin. The bias spread over corners is an assumption until the bias generator exists, and the report lists it.

## 5. Development notes

The figures below were measured on this machine (8 cores). The build and area figures are from commit 75fe7c4, and the sign-off and CI figures from commit 1e01eb8, after the sizing code was added. The two-core figure was taken with the run pinned to two cores by taskset.

| Figure                                           | Value  | Run                                                        |
|--------------------------------------------------|--------|------------------------------------------------------------|
| `python -m inshape.build`, 16 cells, median of 5 | 0.56 s | `make bench`                                               |
| `signoff run signoff/ldo.toml`                   | 7.2 s  | in a clean clone after `make`                              |
| whole CI run, clean clone, empty HOME            | 98 s   | `CI=true HOME=$(mktemp -d) bash .ci/run`                   |
| whole CI run on two cores                        | 116 s  | `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`    |

The CI run includes creating the virtual environment, which fetches klayout, numpy, sympy and pytest from PyPI.

The sizing figures below were measured on the same machine, on the tree that became commit 4947bcd.

| Figure                                              | Value   | Run                                              |
|-----------------------------------------------------|---------|--------------------------------------------------|
| `python -m inshape.sizing`, median of 3             | 18.7 s  | `benchmarks/sizing_time.py` (part of `make bench`) |
| `python -m inshape.oppoints`, seven corners in parallel | 30 s wall, 174 CPU-s | `python -m inshape.oppoints --out tests/cases` |
| own tests, `pytest -q tests`                        | 45 s    | with `OPENBLAS_NUM_THREADS=1`, as `make test` sets |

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
