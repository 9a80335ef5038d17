# jibeline

jibeline is a library of differential repeater cells for long global wires on IHP SG13G2 (ihp-sg13g2 under `$PDK_ROOT`). A bit travels as a true and complement pair (`A`, `A_N`) on two neighbouring wires. Repeaters restore the pair along the wire, a receiver turns it back into one full-swing signal, and a bias cell drives `VBN` on a Metal3 track that runs through every cell of a row.

Every cell is a KLayout PCell written in Python on `klayout.db`, built from the kit's `SG13_dev` devices. The cells sit on the kit's `CoreSite` with the kit's rail and well boundaries, so they abut the `sg13g2_stdcell` cells. Every number of the template is fixed in the document Template, and the findings of the architecture's review, with the test or run that covers each, are kept in the document Design review. Both are in `doc/`.

The low-swing repeaters (`jl_rep_low_*`) and the charge-recycling repeaters (`jl_rep_share_*`) follow the DesignCon 2005 paper on low-voltage differential repeaters, changed for 1.2 V. Each starts with a differential front end that restores full swing, and drives the next segment through NMOS and PMOS drop devices. The input termination that holds the pair's levels is part of every cell that receives a low-swing pair. These cells are drawn only after a sizing study on the reference wire has fixed their operating point, and each cell or check that does not exist yet is listed in `signoff/pending`.

The first cell is `jl_rep_full_1`, the full-swing baseline. It contains two static inverters with crossed outputs, so `Z = !A_N` and `Z_N = !A`, each with Wn = 4 um and Wp = 8 um at L = 0.13 um on eight fingers.

| Port | Direction | Description |
|---|---|---|
| `A`, `A_N` | input | pair in, Metal2 bars on neighbouring columns, true on the left |
| `Z`, `Z_N` | output | pair out, Metal2 bars on neighbouring columns, true on the left |
| `VBN` | inout | bias track on Metal3, a feedthrough in this cell |
| `VDD`, `VSS` | supply | Metal1 rails at the top and bottom edge |

## Set-up

You need two commands on a fresh machine:

    make          # builds the layouts, LEF views and extracted netlists into build/
    make test     # runs the unit tests and then the sign-off

`make` creates a Python environment in `build/venv` on top of `$PYTHON_EXE` (which must have the `klayout` module) and installs the PyPI packages of `requirements.txt` there. `.ci/run` installs the Debian packages it uses, checks that the tools below are present, and runs both commands with the time of each stage.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command (`signoff run signoff/jibeline.toml`) |
| KLayout and its Python module | layout generation and the kit's DRC deck |
| Magic and Netgen | extraction and LVS inside `signoff` |
| ngspice | simulation inside `signoff` and, later, characterisation |
| ihp-sg13g2 under `$PDK_ROOT` | devices, rules and models |
| Python 3.11 with pytest | the unit tests |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. Until every cell and check exists, the run ends with `SIGNOFF OPEN`, and `signoff/pending` lists each open item with its reason. CI prints that list.

The design names lclayout for the control gates. No cell uses it yet, so it is not installed.

## Layout of the repository

| Path | Contents |
|---|---|
| `jibeline/` | template numbers, kit device wrappers, PCells, the LEF writer and the build step |
| `cells/` | schematics (`.spice`, written apart from the layout) and Verilog models |
| `lef/` | LEF views generated from the layouts by `jibeline.lef` |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `doc/` | template and design review |
| `tests/` | unit tests |

## Using the PCells in KLayout

The PCell library is named `jibeline`. To load it in the KLayout GUI, add the repository's `klayout` folder to `KLAYOUT_PATH` beside the kit's, with `PDK_ROOT` set:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/klayout klayout -e

The autorun macro `klayout/pymacros/jibeline.lym` registers the library, and it also loads the kit's `SG13_dev` library.
