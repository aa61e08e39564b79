# Two-site fill

from vigillatch.cells.fill_1 import fill
from vigillatch.logic import Logic

NAME = "vl_fill_2"
SITES = 2
LOGIC = Logic(physical="fill")


def describe():
    return fill(NAME, SITES)
