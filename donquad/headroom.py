# ----------------------------------------------------------------------
# headroom.py  Vds - Vdsat of every MOS in the filter at one corner
# ----------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib

CELLS = ["trim_dac", "squarer", "gm_cell", "cap_bank", "sf_buffer"]
SETTINGS = [(0, 1.60), (0, 1.70), (63, 1.60), (63, 1.70)]
# switches and logic run in triode by design
TRIODE = re.compile(r"xswitch|xinv|xmi_|xleak")
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")


def header(corner):
    process = corner["process"]
    lines = [
        f".lib {MODELS}/models/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/models/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {MODELS}/models/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines)


def deck(root, corner, control):
    cells = "\n".join(f".include {root}/cells/{cell}.spice" for cell in CELLS)
    return (f"* headroom\n{header(corner)}\n{cells}\n.param code = 63 rng = 0\n"
            f".include {root}/benches/fixture_ac.spice\n.control\n{control}\n.endc\n.end\n")


def ngspice(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as file:
        file.write(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    problems = re.findall(r"(?mi)^\s*error.*$", result.stdout + result.stderr)
    if result.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed on {path}: {'; '.join(problems[:3])}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_cold")
    args = parser.parse_args(argv)
    root = os.getcwd()
    with open(os.path.join(root, "signoff", "donquad.limits.toml"), "rb") as limits:
        corners = {corner["name"]: corner for corner in tomllib.load(limits)["corner"]}
    corner = corners[args.corner]

    folder = tempfile.mkdtemp(prefix="headroom_")
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\n")
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            init.write(f"osdi {MODELS}/osdi/{model}.osdi\n")
        init.write(f"setcs sourcepath = ( $sourcepath {root} )\n")

    ngspice(folder, "listing.sp", deck(root, corner, "listing e > listing.txt\nop"))
    devices = sorted(set(re.findall(r"(?m)^\s*\d+\s*:\s*(n\.\S+\.nsg13_hv_[np]mos)\b", open(os.path.join(folder, "listing.txt")).read())))

    control = []
    for code, vin in SETTINGS:
        table = f"margin_{code}_{int(vin * 100)}.txt"
        control += [f"alterparam code = {code}", "reset", f"alter @vinput[dc] = {vin}", "op",
                    f"echo \"device ids vds vdss\" > {table}"]
        for device in devices:
            control.append(f"echo \"{device} $&@{device}[ids] $&@{device}[vds] $&@{device}[vdss]\" >> {table}")
    ngspice(folder, "margins.sp", deck(root, corner, "\n".join(control)))

    print(f"| code | in (V) | device | Id (uA) | Vds - Vdsat (mV) |")
    print("|---|---|---|---|---|")
    worst = []
    for code, vin in SETTINGS:
        rows = []
        for line in open(os.path.join(folder, f"margin_{code}_{int(vin * 100)}.txt")).read().splitlines()[1:]:
            name, ids, vds, vdss = line.split()
            short = name[len("n.xdut."):].replace(".nsg13_hv_nmos", "").replace(".nsg13_hv_pmos", "")
            if abs(float(ids)) < 1e-8 or TRIODE.search(short):
                continue
            rows.append((1e3 * (float(vds) - float(vdss)), short, 1e6 * abs(float(ids))))
        rows.sort()
        for margin, short, current in rows[:5]:
            print(f"| {code} | {vin:.2f} | {short} | {current:.1f} | {margin:.0f} |")
        worst.append(rows[0])
    print(f"\nlowest margin over all settings: {min(worst)[0]:.0f} mV ({min(worst)[1]}), "
          f"{len(devices)} devices listed, folder {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
