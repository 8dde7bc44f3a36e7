# ----------------------------------------------------------------------------
# cases_main.py   case runner shared by the Python tests
# ----------------------------------------------------------------------------

import sys


def run_cases(case_list):
    failed = 0
    for name, case in case_list:
        try:
            passed, note = case()
        except Exception as error:  # report, keep going
            passed, note = False, f"{type(error).__name__}: {error}"
        print(f"{'PASS' if passed else 'FAIL'} {name}: {note}")
        failed += not passed
    print(f"{len(case_list) - failed} of {len(case_list)} cases pass")
    return 1 if failed else 0


def main(case_list):
    sys.exit(run_cases(case_list))
