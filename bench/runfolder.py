"""The run folder's includes that a command bench writes before its plain decks run: one helper
for the benches whose decks include PREFIX_models.spice and PREFIX_cells.spice (core, vco, dtc)."""
import os


def write_includes(work, prefix, header, netlist, vdd, root=None):
    """PREFIX_models.spice (the corner's models from signoff's header and .param vdd),
    PREFIX_cells.spice (the netlisted leaves) and, with root, a .spiceinit putting the project on
    ngspice's sourcepath, so that the decks under bench/ run as they stand from `work`."""
    os.makedirs(work, exist_ok=True)
    by = f"bench/{prefix}.py"
    with open(os.path.join(work, f"{prefix}_models.spice"), "w") as f:
        f.write(f"* written by {by}: the corner's models (signoff)\n.include {header}\n"
                f".param vdd={vdd}\n")
    with open(os.path.join(work, f"{prefix}_cells.spice"), "w") as f:
        f.write(f"* written by {by}: the netlisted leaves\n.include {netlist}\n")
    if root is not None:
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write(f"set sourcepath = ( {root} )\n")
