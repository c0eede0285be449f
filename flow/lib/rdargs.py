# -rd key=value arguments of the KLayout scripts under flow/, the same whether they run in
# $PYTHON_EXE (pairs on the command line) or in `klayout -b -r` (pairs as globals of the script).
import sys


def rd_args(keys, script_globals):
    a = {}
    argv = sys.argv[1:]
    for i, w in enumerate(argv):
        if w == "-rd" and i + 1 < len(argv) and "=" in argv[i + 1]:
            k, v = argv[i + 1].split("=", 1)
            a[k] = v
    for k in keys:
        if k not in a and k in script_globals:
            a[k] = str(script_globals[k])
    return a
