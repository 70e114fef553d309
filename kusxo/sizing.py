"""MOS junction geometry for hand-written netlists, in the kit's own terms."""

import argparse

# Outer and inner diffusion lengths of the kit's layout (sg13g2_moslv_mod.lib z1, z2)
OUTER_UM = 0.34
INNER_UM = 0.38


def junctions(w_um, ng):
    """as, ad, ps, pd of a device of total width w_um in ng fingers, drain inside."""
    finger = w_um / ng
    if ng % 2:
        strips = (ng - 1) / 2
        area = finger * (OUTER_UM + strips * INNER_UM)
        perimeter = 2 * (finger * (strips + 1) + OUTER_UM + strips * INNER_UM)
        return area, area, perimeter, perimeter
    inner = max(0, (ng - 2) / 2)
    source_area = finger * (2 * OUTER_UM + inner * INNER_UM)
    drain_area = finger * INNER_UM / 2 * ng
    source_perimeter = 2 * (finger * (2 + inner) + 2 * OUTER_UM + inner * INNER_UM)
    drain_perimeter = (finger + INNER_UM) * ng
    return source_area, drain_area, source_perimeter, drain_perimeter


def line(name, pins, model, w_um, l_um, ng):
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(w_um, ng)
    return (
        f"{name} {pins} {model} w={w_um:g}u l={l_um:g}u ng={ng} "
        f"as={source_area:.4g}p ad={drain_area:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u"
    )


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("pins")
    parser.add_argument("model")
    parser.add_argument("w", type=float)
    parser.add_argument("l", type=float)
    parser.add_argument("ng", type=int)
    args = parser.parse_args()
    print(line(args.name, args.pins, args.model, args.w, args.l, args.ng))


if __name__ == "__main__":
    main()
