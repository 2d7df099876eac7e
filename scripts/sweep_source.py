#!/usr/bin/env python3
# Source resistance sweep at one corner

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sibtel import source_sweep  # noqa: E402
from sibtel.waveform import MeasurementError  # noqa: E402

CONFIG = "signoff/sibtel.toml"
CHANNEL = 0
BENCHES = ROOT / "benches"
OUT = ROOT / "build" / "sweep_source"

# The --at settings that each deck must declare. The model bench passes channel, rsource and vin
# on to its own run of the adc deck.
DECK_SETTINGS = {"adc": ("channel", "rsource", "vin"), "mux_psrr": ("rsource",)}


def progress(message):
    print(f"sweep_source: {message}", flush=True)


def parse(arguments):
    corners = source_sweep.read_corners()
    parser = argparse.ArgumentParser(description="Sweep the selected channel's source resistance at one corner.")
    parser.add_argument("--corner", default="tt", choices=corners, help="corner of every run (default tt)")
    parser.add_argument("--dry-run", action="store_true", help="check the decks and print the runs, run nothing")
    return parser.parse_args(arguments)


class Sweep:
    def __init__(self, corner, dry_run=False):
        self.corner = corner
        self.dry_run = dry_run
        self.folder = OUT / corner
        self.table = self.folder / "source_sweep.csv"
        self.report = self.folder / "source_sweep.md"

    def command(self, bench, name, settings):
        out = (self.folder / name).relative_to(ROOT)
        command = ["signoff", "sim", CONFIG, bench, "--corner", self.corner, "--out", str(out), "-j", "1"]
        for key, value in settings.items():
            command += ["--at", f"{key}={value}"]
        return command

    def simulate(self, bench, name, **settings):
        """One bench with its --at settings, and the spec folder of its run."""
        command = self.command(bench, name, settings)
        progress(" ".join(command))
        log = self.folder / f"{name}.log"
        with open(log, "w") as file:
            result = subprocess.run(command, cwd=ROOT, stdout=file, stderr=subprocess.STDOUT)

        # A missed row also exits non-zero, so the run's own values decide what was measured.
        if result.returncode:
            progress(f"{name}: signoff exited with {result.returncode} (see {log.relative_to(ROOT)})")
        return self.folder / name / "spec"

    def high_input_residue(self):
        """Residue of the adc bench at the datasheet's source with the channel at the high input."""
        high, vin = source_sweep.DATASHEET_SOURCE, source_sweep.HIGH_INPUT
        spec = self.simulate("adc", f"adc-{high / 1e3:g}k-vin{vin:g}", channel=CHANNEL, rsource=f"{high:g}",
                             vin=f"{vin:g}")
        source_sweep.read_input(source_sweep.one_run(spec / "adc") / "adc.txt", vin)
        return source_sweep.read_figure(spec / "adc", "residue")

    def measure(self, rsource):
        name = f"{rsource / 1e3:g}k"
        ohms = f"{rsource:g}"

        # take the mux's rejection at 80 kHz
        spec = self.simulate("mux_psrr", f"mux_psrr-{name}", rsource=ohms)
        rejection = source_sweep.read_row(spec / "values.csv", "mux_supply_rejection")
        progress(f"{name}: rejection {rejection:.2f} dB at 80 kHz")

        # The model bench runs the adc deck at this source and gives its density and residue,
        # and the ADC's SNDR with that residue.
        spec = self.simulate("model", f"model-{name}", channel=CHANNEL, rsource=ohms)
        run = source_sweep.one_run(spec / "model")
        source_sweep.read_input(run / "adc" / "adc.txt", source_sweep.SWEEP_INPUT)
        density = source_sweep.read_figure(spec / "model", "adc_density", "command.log")
        residue = source_sweep.read_figure(spec / "model", "adc_residue", "command.log")
        sndr = source_sweep.read_row(spec / "values.csv", "sndr_adc")
        progress(f"{name}: density {density:.4f}, residue {residue:.4f}, model SNDR {sndr:.2f} dB")
        return {"rsource": rsource, "density": density, "residue": residue, "psrr_80k_db": rejection, "sndr_db": sndr}

    def check_decks(self):
        for bench, names in DECK_SETTINGS.items():
            missing = source_sweep.undeclared(BENCHES / f"{bench}.sp", names)
            if missing:
                raise MeasurementError(f"benches/{bench}.sp declares no .param {', '.join(missing)}, "
                                       "so --at would not reach it")

    def plan(self):
        high = source_sweep.DATASHEET_SOURCE
        commands = [self.command("adc", f"adc-{high / 1e3:g}k-vin{source_sweep.HIGH_INPUT:g}",
                                 {"channel": CHANNEL, "rsource": f"{high:g}", "vin": f"{source_sweep.HIGH_INPUT:g}"})]
        for rsource in source_sweep.RESISTANCES:
            name = f"{rsource / 1e3:g}k"
            commands.append(self.command("mux_psrr", f"mux_psrr-{name}", {"rsource": f"{rsource:g}"}))
            commands.append(self.command("model", f"model-{name}", {"channel": CHANNEL, "rsource": f"{rsource:g}"}))
        return commands

    def run(self):
        limits = source_sweep.read_limits()
        self.check_decks()
        if self.dry_run:
            for command in self.plan():
                progress(f"would run {' '.join(command)}")
            progress(f"would write {self.table.relative_to(ROOT)} and {self.report.relative_to(ROOT)}")
            return

        # Take the residue near the top of the range first, so that a deck that ignores vin stops the sweep early.
        self.folder.mkdir(parents=True, exist_ok=True)
        high = source_sweep.DATASHEET_SOURCE
        high_residue = self.high_input_residue()
        progress(f"{high / 1e3:g}k: residue {high_residue:.4f} at {source_sweep.HIGH_INPUT:g} V")

        table = []
        for rsource in source_sweep.RESISTANCES:
            table.append(self.measure(rsource))

            # keep every point measured so far
            source_sweep.write_csv(self.table, table)

        found = source_sweep.bounds(table, limits)
        residues = {source_sweep.SWEEP_INPUT: source_sweep.source_point(table)["residue"],
                    source_sweep.HIGH_INPUT: high_residue}
        self.report.write_text(f"# Source sweep at {self.corner}\n\n" + source_sweep.markdown(table, found) + "\n"
                               + source_sweep.input_markdown(self.corner, residues))

        for item in found:
            progress(f"bound from {source_sweep.TITLES[item.column]} ({item.limit.text()}): {item.text()}")
        progress(f"smallest bound at {self.corner}: {source_sweep.smallest(found).text()}")
        for level, residue in residues.items():
            progress(f"residue at {high / 1e3:g} kOhm and {level:g} V: {residue:.4f}")
        progress(f"wrote {self.table.relative_to(ROOT)} and {self.report.relative_to(ROOT)}")


def main(arguments=None):
    try:
        options = parse(arguments)
        Sweep(options.corner, options.dry_run).run()
    except (MeasurementError, OSError) as error:
        print(f"sweep_source: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
