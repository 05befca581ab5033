"""Writes doc/lamina_core.png, the drawn core as KLayout shows it, from build/layout/lamina_core.gds."""

import sys

import klayout.lay as lay


def main(gds="build/layout/lamina_core.gds", png="doc/lamina_core.png"):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 940)


if __name__ == "__main__":
    main(*sys.argv[1:])
