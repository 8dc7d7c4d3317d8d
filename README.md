# inshape

inshape is a Python library that draws SKY130 5 V analog layout primitives with klayout.db and proves them in one block, a capacitor-less LDO (2.1 V to 3.6 V in, 1.8 V out, 50 uA to 20 mA, 100 pF to 500 pF) compensated by a current amplifier. Each primitive is one module that writes one GDS cell and one SPICE subcircuit with the same ports from the same arguments.

## 1. Set-up

Two commands are needed.

    make        # virtual environment in .venv, then every layout and netlist into build/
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
| mirror_n8      | mirror        | nfet 1:8, units of 4 um by 4 um   | IN OUT S B         | CA output mirror      |
| mirror_p1      | mirror        | pfet 1:1, units of 4 um by 4 um   | IN OUT S B         | CA fold, EA load      |
| mirror_n3      | mirror        | nfet 1:3, units of 2 um by 1 um   | IN OUT S B         | second size           |
| mirror_p2      | mirror        | pfet 1:2, units of 6 um by 0.5 um | IN OUT S B         | second size           |
| mirror_p5_min  | mirror        | pfet 1:5, units of 0.42 um by 0.5 um | IN OUT S B      | smallest size         |
| ptap_ring      | ptap_ring     | 10 um by 10 um inside             | VSS                | ring alone            |
| ptap_ring_4x2  | ptap_ring     | 4 um by 2 um inside               | VSS                | second size           |
| nwell_ring     | nwell_ring    | 10 um by 10 um inside             | VPWR               | ring alone            |
| nwell_ring_4x2 | nwell_ring    | 4 um by 2 um inside               | VPWR               | second size           |

Every transistor is a finger of nfet_g5v0d10v5 or pfet_g5v0d10v5 in a row of fingers that share source and drain regions. Fingers come in pairs around a drain, the pairs are placed in a common-centroid order, and one dummy finger with its gate on B closes each end of the row. Every region and gate is brought down on met1 through a stack of met2 tracks, one track for each net, and the row and its tracks sit inside a p-tap ring (NMOS) or an n-tap ring in n-well (PMOS). The subcircuit repeats one instance for each finger and never uses m=.

Rule values live once in `inshape/rules.py` under the names of the kit's KLayout deck, or under Magic's names for the 5 V rules that the deck does not check. `tests/test_rules.py` compares each value with the deck and with Magic's technology file.

## 3. Layout checks

`python -m inshape.ringcheck FILE.gds` confirms that every 5 V device sits inside a closed guard ring of the right type, and exits non-zero otherwise. `python -m inshape.ringnet FILE.gds PORT` confirms that a ring-only cell is one net that carries its port label. It stands in for the lvs item of the ring cells, which signoff refuses because their schematic holds no device.

## 4. Development notes

The figures below were measured on this machine (8 cores) on the commit that added this table. The two-core figure was taken with the run pinned to two cores by taskset.

| Figure                                           | Value  | Run                                                        |
|--------------------------------------------------|--------|------------------------------------------------------------|
| `python -m inshape.build`, 15 cells, median of 5 | 0.28 s | `make bench`                                               |
| `signoff run signoff/ldo.toml`                   | 5.1 s  | in a clean clone after `make`                              |
| whole CI run, clean clone, empty HOME            | 31 s   | `CI=true HOME=$(mktemp -d) bash .ci/run`                   |
| whole CI run on two cores                        | 29 s   | `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`    |

The CI run includes creating the virtual environment, which fetches klayout, numpy, sympy and pytest from PyPI.
