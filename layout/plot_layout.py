# generates doc/rhoca_core_layout.png from build/gds/rhoca_core.gds
import sys

import klayout.lay as lay

SHOWN = {
    (64, 20): ("#c8c864", 1), (65, 20): ("#00a000", 0), (65, 44): ("#006000", 0), (66, 20): ("#d00000", 0),
    (68, 20): ("#3070ff", 5), (69, 20): ("#d000d0", 9), (70, 20): ("#00a0a0", 10), (71, 20): ("#ff9000", 13),
    (72, 20): ("#906000", 1), (89, 44): ("#606060", 1), (86, 20): ("#e0c000", 0),
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), (colour, stipple) in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    for datatype_layer in (68, 69, 70, 71, 72):
        props = lay.LayerPropertiesNode()
        props.source = f"{datatype_layer}/5@1"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main(*sys.argv[1:3])
