"""Prints the cells of the [library] tables of signoff configurations, each once, in order."""
import sys
import tomllib

if len(sys.argv) < 2:
    sys.exit("usage: cells.py signoff/NAME.toml ...")
cells = []
for path in sys.argv[1:]:
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        listed = config["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"cells.py: {path}: no [library] cells ({error})")
    if not listed:
        sys.exit(f"cells.py: {path}: the cell list is empty")
    cells += [cell for cell in listed if cell not in cells]
print(" ".join(cells))
