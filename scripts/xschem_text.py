"""Label-style xschem schematics from device tables"""

PINS = {
    "nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "pmos": [("S", 20, -30), ("G", -20, 0), ("D", 20, 30), ("B", 20, 0)],
    "npn": [("C", 20, -30), ("B", -20, 0), ("E", 20, 30), ("S", 20, 0)],
    "rppd": [("P", 0, -30), ("M", 0, 30)],
    "cmim": [("c0", 0, -30), ("c1", 0, 30)],
    "cap": [("p", 0, -30), ("m", 0, 30)],
}

# npn13G2's symbol drops selft, so each instance carries its own format
NPN_FORMAT = 'format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"'


def symbol(kind, name, params):
    if kind in ("nmos", "pmos"):
        model = f"sg13_hv_{kind}"
        return f"sg13g2_pr/{model}.sym", f"name={name} {params} ng=1 m=1 model={model} spiceprefix=X"
    if kind == "npn":
        return "sg13g2_pr/npn13G2.sym", f"name={name} model=npn13G2 spiceprefix=X {params}\n{NPN_FORMAT}"
    if kind == "rppd":
        return "sg13g2_pr/rppd.sym", f"name={name} {params} model=rppd spiceprefix=X b=0 m=1"
    if kind == "cmim":
        return "sg13g2_pr/cap_cmim.sym", f"name={name} model=cap_cmim {params} m=1 spiceprefix=X"
    if kind == "cap":
        return "capa.sym", f"name={name} {params} m=1"
    raise ValueError(f"unknown device kind {kind}")


def emit(title, generator, notes, ports, sections, columns=4):
    """Schematic text. A section is (heading or None, devices); a device is
    (kind, name, params, nets, comment or None), and a net of None leaves its pin open."""
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{title}}} -400 -420 0 0 0.4 0.4 {{}}")
    lines.append(f"T {{Written by {generator}. Change the script and run it again.}} -400 -460 0 0 0.2 0.2 {{}}")
    y = -360
    for note in notes:
        lines.append(f"T {{{note}}} -400 {y} 0 0 0.2 0.2 {{}}")
        y += 30
    y += 20
    for index, (kind, net) in enumerate(ports, 1):
        lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{index} lab={net}}}")
        y += 40

    label, top = 0, 0
    for heading, devices in sections:
        if heading:
            lines.append("")
            lines.append(f"T {{{heading}}} 0 {top - 120} 0 0 0.3 0.3 {{}}")
        for index, (kind, name, params, nets, comment) in enumerate(devices):
            x = (index % columns) * 700
            y = top + (index // columns) * 200
            path, attributes = symbol(kind, name, params)
            lines.append("")
            lines.append(f"C {{{path}}} {x} {y} 0 0 {{{attributes}}}")
            if len(nets) != len(PINS[kind]):
                raise ValueError(f"{name} has {len(nets)} nets for {len(PINS[kind])} pins")
            for (pin, dx, dy), net in zip(PINS[kind], nets):
                label += 1
                flip = 0 if dx < 0 else 1
                if net is None:
                    # an open pin: xschem's no-connect marker names its net and skips the undriven check
                    lines.append(f"C {{noconn.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label}}}")
                else:
                    lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
            if comment:
                lines.append(f"T {{{comment}}} {x + 50} {y - 20} 0 0 0.2 0.2 {{}}")
        rows = (len(devices) + columns - 1) // columns
        top += rows * 200 + 240
    return "\n".join(lines) + "\n"
