# Test cases

Every file here except this one is written by make_cases.py, which is the source to change.
