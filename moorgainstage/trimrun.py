# ---------------------------------------------------------------------------
# trimrun.py  production offset trim of one die in ngspice
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

from . import CELLS
from .ngspice import Session, SimulationError
from .trim import BITS, search

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
MODELS = KIT / "models"

CONFIG = ROOT / "signoff" / "moorgainstage.toml"
PERIOD = 200e-9
WARM_PERIODS = 8
# Two periods after a code change read within 0.002 mV of three on a tt die.
SETTLE_PERIODS = 2
AVERAGED = 2
LIMIT_PERIODS = 400
GAIN = 2.0


# ---------------------------------------------------------------------------
# Die and deck
# ---------------------------------------------------------------------------

def die_seed(die):
    match = re.fullmatch(r"mc(\d{2})", die or "")
    if not match or int(match.group(1)) == 0:
        raise ValueError(f"DIE must be mc01 to mc99, not '{die}'")
    return int(match.group(1))


def write_header(folder, seed, vdd=1.2, temp=27):
    lines = [f"* tt mismatch instance, seed {seed}"]
    for library, section in [("cornerMOSlv.lib", "mos_tt_mismatch"),
                             ("cornerRES.lib", "res_typ_mismatch"),
                             ("cornerCAP.lib", "cap_typ_mismatch")]:
        path = MODELS / library
        if not path.is_file():
            raise FileNotFoundError(f"kit model file {path} is missing")
        lines.append(f".lib {path} {section}")
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    lines += [f".option seed={seed} {options}", f".temp {temp}", f".param vdd={vdd}"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS))
    return header, netlist


def write_deck(folder, header, netlist):
    body = DECK.read_text().splitlines()
    title, rest = body[0], body[1:]
    rest = [re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m.group(1)}", line)
            for line in rest]
    deck = folder / "trim_run.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}"] + rest) + "\n")
    return deck


# ---------------------------------------------------------------------------
# Bench in one ngspice
# ---------------------------------------------------------------------------

class TrimBench:
    def __init__(self, session, deck, vdd):
        self.session = session
        self.vdd = vdd
        self.runs = 0
        self.periods = None

        # The shared library reads no start-up file, so the kit's compact
        # models are loaded here before the deck.
        compact = sorted((KIT / "osdi").glob("*.osdi"))
        if not compact:
            raise SimulationError(f"no compact models in {KIT / 'osdi'}")
        for path in compact:
            session.command(f"osdi {path}")
        session.command("set num_threads=1")
        session.command(f"source {deck}")

    def set_code(self, code):
        for bit in range(BITS):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vt{bit} dc={level}")

    def set_supply(self, vdd):
        self.session.command(f"alterparam vdd={vdd}")
        self.session.command("reset")
        self.vdd = vdd

    def set_temperature(self, temp):
        self.session.command(f"option temp={temp}")

    def start(self, code):
        """New transient from the operating point, run through the warm-up."""
        self.set_code(code)
        self.session.command("destroy all")
        self.periods = 0
        self.runs += 1
        return self.advance(WARM_PERIODS, first=True)

    def advance(self, periods, first=False):
        """Run the transient on by whole periods, stopping just after p2 ends."""
        end = (self.periods + periods) * PERIOD
        self.session.command("delete all")
        self.session.command(f"stop when time > {end + 0.1e-9:.6e}")
        if first:
            # 2 ns steps in place of 1 ns, compared once (design review, Run times)
            self.session.command(f"tran 2n {LIMIT_PERIODS * PERIOD:.6e}")
        else:
            self.session.command("resume")
        self.periods += periods
        time = self.session.vector("time")
        if time[-1] < end:
            raise SimulationError(f"transient stopped at {time[-1]:.4e} s of {end:.4e} s")
        return time

    def offset_mv(self, code):
        """Input-referred offset at the end of the last amplify phases."""
        if self.periods is None:
            raise SimulationError("no transient started")
        self.set_code(code)
        time = self.advance(SETTLE_PERIODS)
        positive = self.session.vector("v(voutp)")
        negative = self.session.vector("v(voutn)")
        difference = [p - n for p, n in zip(positive, negative)]
        common = [(p + n) / 2 for p, n in zip(positive, negative)]
        instants = [k * PERIOD - 0.5e-9
                    for k in range(self.periods - AVERAGED + 1, self.periods + 1)]
        samples = [_at(time, difference, instant) for instant in instants]
        for instant in instants:
            shift = (_at(time, common, instant) - self.vdd / 2) * 1e3
            print(f"code {code} at {instant * 1e6:.4f} us: output common mode {shift:.2f} mV "
                  "from vdd/2")
        drift = abs(samples[-1] - samples[0]) / GAIN * 1e3
        if drift > 0.02:
            raise SimulationError(f"code {code}: output still moving, {drift:.3f} mV over "
                                  f"{AVERAGED} samples")
        return sum(samples) / len(samples) / GAIN * 1e3

    def witness_mv(self):
        return self.session.vector("v(wit)")[-1] * 1e3


def _at(time, values, instant):
    for index in range(1, len(time)):
        if time[index] >= instant:
            t0, t1 = time[index - 1], time[index]
            share = (instant - t0) / (t1 - t0) if t1 > t0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SimulationError(f"no sample at {instant:.4e} s")


# ---------------------------------------------------------------------------
# Procedure
# ---------------------------------------------------------------------------

def trim_die(bench, temp=27, cold=-40, hot=125, supplies=(1.08, 1.32)):
    figures = {}

    # search at 27 C
    bench.set_temperature(temp)
    bench.start(32)
    result = search(bench.offset_mv, rising=True)
    offsets = dict(result.trials)
    for code in (31, 32):
        if code not in offsets:
            offsets[code] = bench.offset_mv(code)
    figures["code"] = result.code
    figures["offset_mv"] = result.residual
    figures["untrimmed_mv"] = (offsets[31] + offsets[32]) / 2
    figures["step_mv"] = offsets[32] - offsets[31]
    figures["witness_mv"] = bench.witness_mv()

    # the 27 C code at both ends of the temperature range
    for name, value in (("cold", cold), ("hot", hot)):
        bench.set_temperature(value)
        bench.start(result.code)
        figures[f"offset_{name}_mv"] = bench.offset_mv(result.code)
        figures[f"witness_{name}_mv"] = bench.witness_mv()
        figures[f"step_{name}_mv"] = bench.offset_mv(32) - bench.offset_mv(31)

    figures["step_spread_pct"] = 100 * max(abs(figures[f"step_{name}_mv"] / figures["step_mv"] - 1)
                                           for name in ("cold", "hot"))
    if not figures["witness_cold_mv"] > figures["witness_mv"] > figures["witness_hot_mv"]:
        raise SimulationError("temperature witness did not move with the temperature: "
                              f"{figures['witness_cold_mv']:.1f}, {figures['witness_mv']:.1f}, "
                              f"{figures['witness_hot_mv']:.1f} mV")
    bench.set_temperature(temp)

    # the 27 C code at both ends of the supply range
    nominal = bench.vdd
    worst = 0.0
    for index, vdd in enumerate(supplies):
        bench.set_supply(vdd)
        bench.start(result.code)
        offset = bench.offset_mv(result.code)
        figures[f"offset_vdd{index}_mv"] = offset
        worst = offset if abs(offset) > abs(worst) else worst
    if supplies:
        figures["offset_supply_mv"] = worst
        bench.set_supply(nominal)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset trim of one die")
    parser.add_argument("--die", help="mismatch instance mcNN, when run outside sign-off")
    parser.add_argument("--out", type=Path, help="file for the code and residual offset")
    args = parser.parse_args(argv)

    try:
        if args.die:
            seed = die_seed(args.die)
            folder = ROOT / "build" / "trim" / args.die
            folder.mkdir(parents=True, exist_ok=True)
            vdd = 1.2
            header, netlist = write_header(folder, seed, vdd)
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            if float(os.environ.get("SIGNOFF_TEMP", "27")) != 27:
                raise ValueError("the trim search runs at 27 C")
    except (KeyError, ValueError, FileNotFoundError) as error:
        parser.error(str(error))

    deck = write_deck(folder, header, netlist)
    with open(folder / "trim_ngspice.log", "w") as log:
        try:
            bench = TrimBench(Session(log), deck, vdd)
            figures = trim_die(bench)
        except SimulationError as error:
            print(f"trim: simulation failed: {error}", file=sys.stderr)
            return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"transients = {bench.runs}")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(f"die {args.die}\ncode {figures['code']}\n"
                            f"residual_mv {figures['offset_mv']:.4f}\n")
        print(f"trim code and residual written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
