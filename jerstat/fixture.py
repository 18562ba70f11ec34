"""The OTA's fixture: the drawn OTA with the bias block and the test mux as schematics, in the bench's cell."""

UNITS_BELOW = 29
UNITS_TOTAL = 313
MID_SCALE = 128

# string from its current in the core bench (20.0, 16.3, 15.2 and 24.5 uA, CI run of commit 2dd354f)
STRING_KOHM = {"tt": 90.0, "ss_cold": 99.4, "ss_hot": 106.6, "ff_hot": 80.8}
# worst tree path over the range, from scripts/tree_path.py
TREE_PATH_KOHM = {"tt": 5.09, "ss_cold": 23.77, "ss_hot": 8.45, "ff_hot": 3.44}


def source_ohms(corner):
    """The string's Thevenin resistance at mid-scale plus the corner's worst tree path.

    A corner outside the table (the crossings) takes the largest of each, the slowest vdac.
    """
    string = STRING_KOHM.get(corner, max(STRING_KOHM.values()))
    path = TREE_PATH_KOHM.get(corner, max(TREE_PATH_KOHM.values()))
    below = UNITS_BELOW + MID_SCALE
    thevenin = string * below * (UNITS_TOTAL - below) / UNITS_TOTAL ** 2
    return (thevenin + path) * 1e3


def tap_volts(vdd, code):
    return vdd * (UNITS_BELOW + code) / UNITS_TOTAL


# The deck adds the source vtap from tap to 0. The test mux sits in normal mode, with its
# selects tied to the rails as the code buffer drives them.
FIXTURE = """\
.include {header}
.include {netlist}

xbias vdd vss ibias tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n bias
xota vdd vss vdac fb ce tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n ota
xmux vdd vss vss vdd re ce fb tp testmux
cce_wire ce vss 60f
cre_wire re vss 60f

* vdac from an ideal tap behind the string and tree
rsource tap vdac {source_ohms:.6g}

* supply and bias
vvdd vdd 0 pwl(0 0 10u {vdd:.10g})
vvss vss 0 0
ibias vdd ibias pwl(0 0 10u 1u)
rbias vdd ibias 1g

* cell
rsolution ce re 54
cline re vss 85f
cdouble re we 432p
rcharge re we 5meg
vwe we 0 pwl(0 0 10u {half:.10g})

* tester on tp
rtester tp vss 100meg
ctester tp vss 30p
"""


def fixture(corner):
    """The fixture's netlist for a spice_run.Corner, without the tap source."""
    return FIXTURE.format(header=corner.header, netlist=corner.netlist, vdd=corner.vdd, half=corner.vdd / 2,
                          source_ohms=source_ohms(corner.name))
