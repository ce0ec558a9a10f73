"""S21 at 1.2 GHz of one mismatch sample against the same corner with nominal sections."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import sparams  # noqa: E402

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


def nominal(header):
    """The header with every mismatch library section replaced by its nominal one."""
    text = re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", header, flags=re.M | re.I)
    if "_mismatch" in text.lower():
        raise ValueError("a mismatch section is left in the nominal header")
    return text


def replace_sweep(body, sweep):
    """The deck body with the sweep of its one sp analysis (dec, oct or lin) replaced by sweep."""
    pattern = r"^([ \t]*\.?sp[ \t]+)(dec|oct|lin)[ \t].*$"
    body, count = re.subn(pattern, lambda match: match.group(1) + sweep, body, flags=re.M | re.I)
    if count != 1:
        raise ValueError(f"the deck has {count} sp analyses, expected exactly one to replace")
    return body


def sp_body():
    """The sp bench, swept around 1.2 GHz only, with project paths made absolute."""
    lines = (ROOT / "benches" / "sp.spice").read_text().splitlines()[1:]
    body = replace_sweep("\n".join(lines), "lin 3 1.1e9 1.3e9")
    return re.sub(r"^\.include (circuits|benches)/", rf".include {ROOT}/\1/", body, flags=re.M)


def s21_db(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / name}\n" for name in OSDI))
    deck = f"mismatch bench at 1.2 GHz\n{header}\n.include {netlist}\n{sp_body()}\n"
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    return sparams.at_frequency_db(sparams.load_network(folder / "sp.dat"), 1.2e9)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    sample = s21_db(folder / "sample", header, netlist)
    reference = s21_db(folder / "nominal", nominal(header), netlist)
    print(f"s21_sample_db = {sample:.6f}")
    print(f"s21_nominal_db = {reference:.6f}")
    print(f"s21_dev_db = {sample - reference:.6f}")


if __name__ == "__main__":
    main()
