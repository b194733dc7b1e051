"""Layout of the Vasseg blocks in SKY130, drawn with gdstk into build/gds/CELL.gds."""

import sys

import current_sense
import deadtime_generator
import level_shifter
import supervisor
import unit
import zero_cross
from drawing import write

BLOCKS = (unit, level_shifter, deadtime_generator, supervisor, zero_cross, current_sense)


def main():
    for block in BLOCKS:
        print("wrote", write(block.draw()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
