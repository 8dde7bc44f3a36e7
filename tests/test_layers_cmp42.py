# ----------------------------------------------------------------------------
# test_layers_cmp42.py   compressor Metal2 budget and pin landings
# ----------------------------------------------------------------------------
#
# Usage, from the repository root: $PYTHON_EXE tests/test_layers_cmp42.py
#
# The compressor's rail bands are checked by test_layers.py with every cell.

import cases_main
import test_layers as layers

RULES = ("above Metal1", "pin landings")

CASE_LIST = layers.committed_cases(rules=lambda cell: RULES, cells=layers.LATER)

if __name__ == "__main__":
    cases_main.main(CASE_LIST)
