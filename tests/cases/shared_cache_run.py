"""clkinv_8 fresh and ten years aged at tt_025C_1v80 on a 2 x 2 sub-grid, printing the runs that each part
simulated and read from the cache, as JSON."""
import json

from ivage import age, char, spice, states, stress
from ivage.extract import extract
from ivage.kit import Kit

CELL = "sky130_fd_sc_hd__clkinv_8"
FRESH = "tt_025C_1v80"
AGED = "tt_025C_1v80_nbti_10y_sp50"
SUBGRID = ([0, 6], [0, 6])

counts = {}


def part(name, action):
    before = dict(spice.COUNTS)
    action()
    counts[name] = {key: spice.COUNTS[key] - before[key] for key in before}


def fresh():
    kit = Kit()
    extract(kit, CELL)
    states.write(states.states(CELL, kit=kit))
    states.write_bias(states.corner_bias(CELL, FRESH, kit=kit))
    age.age(CELL, FRESH)
    char.characterise(CELL, FRESH, "A_Y", subgrid=SUBGRID, refine=False)


def aged():
    age.age(CELL, AGED)
    char.characterise(CELL, AGED, "A_Y", subgrid=SUBGRID, refine=False)


part("fresh", fresh)
part("stress", lambda: stress.stress(CELL, AGED))
part("aged", aged)
print(json.dumps(counts))
