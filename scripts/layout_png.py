# Layout picture
# Generated: renders the GDS that layout/mauve_core.tcl writes into doc/mauve_core_layout.png.
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1], sys.argv[2]
    if not os.path.isfile(source):
        sys.exit(f"error: {source} does not exist; run make layout first")

    # Load the top cell with every layer shown
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # Save a small picture and check its size
    print(f"rendering {source}")
    view.save_image(target, 900, 900)
    kilobytes = os.path.getsize(target) / 1024.0
    print(f"wrote {target}, {kilobytes:.0f} kB")
    if kilobytes > 200:
        sys.exit(f"error: {target} is over 200 kB")


if __name__ == "__main__":
    main()
