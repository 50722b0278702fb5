"""PNG of a drawn block in the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main():
    path, image = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(path)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(properties):
        raise SystemExit(f"no layer properties at {properties}")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 900, 900)
    print(f"picture of {path} written to {image}")


if __name__ == "__main__":
    main()
