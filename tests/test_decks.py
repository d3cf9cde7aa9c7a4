"""Core bench decks against their sequences and the numerics"""

import glob
import os
import re
import tomllib
import unittest

from vicsa import pattern

ROOT = os.path.join(os.path.dirname(__file__), "..")
CORE_BENCHES = ["macro", "access", "standby"]

# Settings that only [spice] in signoff/vicsa.toml may make
NUMERICS = re.compile(r"^\s*(\.options?|options?|set)\b.*\b(trtol|xtrtol|reltol|abstol|vntol|chgtol|"
                      r"method|maxord|gmin|itl\d|interp)\b", re.I | re.M)
SCRIPT_NUMERICS = re.compile(r"[\"'](\.options?|option)\b[^\"']*\b(trtol|xtrtol|reltol|abstol|vntol|"
                             r"chgtol|method|maxord)\b", re.I)
TRAN = re.compile(r"^\s*tran\s.*$", re.M)


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


class CoreDeckTest(unittest.TestCase):

    def test_ramp_and_stop(self):
        print("each core deck ramps and stops where its sequence says")
        for bench in CORE_BENCHES:
            deck = read(f"benches/{bench}.sp")
            ramps = re.findall(r"pwl\(0 0 ([0-9.]+)n \{vdd\}\)", deck)
            self.assertEqual(len(ramps), 6, bench)
            self.assertEqual({float(ramp) for ramp in ramps}, {pattern.RAMP_NS}, bench)
            stops = re.findall(r"^tran \$&ceiling ([0-9.]+)n 0 \$&ceiling$", deck, re.M)
            self.assertEqual([float(stop) for stop in stops], [pattern.bench_stop_ns(bench)], bench)
            self.assertIn(f"$ROOT/build/bench/{bench}_vectors.txt", deck)
            self.assertLess(pattern.RAMP_NS, pattern.FIRST_EDGE_NS)

    def test_supply_domains(self):
        print("each core deck feeds every supply domain and writes its current")
        for bench in CORE_BENCHES:
            deck = read(f"benches/{bench}.sp")
            core = re.search(r"^xcore (.*)$", deck, re.M).group(1).split()
            self.assertEqual(core[:6], ["vdd_bias", "vdd_amp", "vdd_array", "vdd_decode", "vdd_clock", "0"])
            written = re.search(r"^wrdata .*?(?=^[^+])", deck + "\nend", re.M | re.S).group(0)
            for domain in ["bias", "amp", "array", "decode", "clock"]:
                self.assertIn(f"v{domain} vdd_{domain} 0 pwl", deck)
                self.assertIn(f"i(v{domain})", written)


    def test_recal_deck(self):
        print("the recalibration deck steps its supplies and stops where its sequence says")
        deck = read("benches/recal.sp")
        accesses = pattern.recal_accesses()
        start, stop = pattern.recal_ramp_ns(accesses)
        ramps = re.findall(r"pwl\(0 0 ([0-9.]+)n \{vdd_start\} ([0-9.]+)n \{vdd_start\} ([0-9.]+)n \{vdd_end\}\)", deck)
        self.assertEqual(len(ramps), 6)
        self.assertEqual({tuple(float(moment) for moment in ramp) for ramp in ramps}, {(pattern.RAMP_NS, start, stop)})
        stops = re.findall(r"^tran \$&ceiling ([0-9.]+)n 0 \$&ceiling$", deck, re.M)
        self.assertEqual([float(moment) for moment in stops], [pattern.bench_stop_ns("recal")])
        self.assertIn("$ROOT/build/bench/recal_vectors.txt", deck)
        core = re.search(r"^xcore (.*)$", deck, re.M).group(1).split()
        self.assertEqual(core[:6], ["vdd_bias", "vdd_amp", "vdd_array", "vdd_decode", "vdd_clock", "0"])


    def test_reset_decks(self):
        print("each reset deck reads its own vectors and stops where its sequence says")
        body = read("benches/include/vicsa_reset.sp")
        core = re.search(r"^xcore (.*)$", body, re.M).group(1).split()
        self.assertEqual(core[:6], ["vdd_bias", "vdd_amp", "vdd_array", "vdd_decode", "vdd_clock", "0"])
        ramps = re.findall(r"pwl\(0 0 ([0-9.]+)n \{vdd\}\)", body)
        self.assertEqual([float(ramp) for ramp in ramps], [pattern.RAMP_NS] * 6)
        for bench in ("reset_write", "reset_read"):
            deck = read(f"benches/{bench}.sp")
            self.assertIn("$ROOT/benches/include/vicsa_reset.sp", deck)
            self.assertIn(f"$ROOT/build/bench/{bench}_vectors.txt", deck)
            stops = re.findall(r"^tran \$&ceiling ([0-9.]+)n 0 \$&ceiling$", deck, re.M)
            self.assertEqual([float(stop) for stop in stops], [pattern.bench_stop_ns(bench)], bench)
            self.assertIn("wrdata reset.txt", deck)


    def test_offset_deck(self):
        print("the offset deck runs the core with its word lines low and stops where its search says")
        deck = read("benches/offset.sp")
        ramps = re.findall(r"pwl\(0 0 ([0-9.]+)n \{vdd\}\)", deck)
        self.assertEqual([float(ramp) for ramp in ramps], [pattern.RAMP_NS] * 6)
        stops = re.findall(r"^tran \$&ceiling ([0-9.]+)n 0 \$&ceiling$", deck, re.M)
        self.assertEqual([float(stop) for stop in stops], [pattern.offset_stop_ns()])
        self.assertIn("$ROOT/build/bench/offset_vectors.txt", deck)
        self.assertIn("$ROOT/build/bench/vicsa_core_wl_off.sp", deck)
        core = re.search(r"^xcore (.*?)(?=^[^+])", deck, re.M | re.S).group(1).replace("\n+", " ").split()
        self.assertEqual(core[:6], ["vdd_bias", "vdd_amp", "vdd_array", "vdd_decode", "vdd_clock", "0"])
        self.assertEqual(core[-1], "vicsa_core_wl_off")
        logic = re.search(r"^xlogic (.*?)(?=^[^+])", deck, re.M | re.S).group(1).replace("\n+", " ").split()
        lines = [f"xcore.xgroup{k}.{side}" for k in (3, 2, 1, 0) for side in ("dl", "dlb")]
        self.assertEqual(logic[-9:], lines + ["vicsa_offset_logic"])

    def test_restart_deck(self):
        print("the restart decks take the supplies off and back where the pattern says, the core's with the offset bench's core")
        deck = read("benches/restart.sp")
        fall, off, rise, back = (f"{moment:g}n" for moment in pattern.restart_supply_ns())
        supply = f"pwl(0 {{vdd}} {fall} {{vdd}} {off} 0 {rise} 0 {back} {{vdd}})"
        for source in ("vbias vdd_bias", "vamp vdd_amp", "varray vdd_array", "vdecode vdd_decode", "vclock vdd_clock"):
            self.assertIn(f"{source} 0 {supply}", deck)
        self.assertIn("vbench vdd_bench 0 {vdd}", deck)
        self.assertIn(f"vsupply vdd 0 {supply}", read("benches/bias_restart.sp"))
        stops = re.findall(r"^tran \$&ceiling ([0-9.]+)n 0 \$&ceiling$", deck, re.M)
        self.assertEqual([float(stop) for stop in stops], [pattern.offset_stop_ns(pattern.restart_shift())])
        self.assertIn("$ROOT/build/bench/restart_vectors.txt", deck)
        body = lambda text: text[text.index("xdrivers"):text.index("* Meter") if "* Meter" in text else text.index(".control")]
        self.assertEqual(body(deck), body(read("benches/offset.sp")))


class DeckRulesTest(unittest.TestCase):

    def test_kit_from_pdk_root(self):
        print("no deck names the kit by an absolute path")
        offending = []
        for path in sorted(glob.glob(os.path.join(ROOT, "benches", "**", "*.sp"), recursive=True)):
            with open(path) as handle:
                offending += [f"{os.path.relpath(path, ROOT)}: {line.strip()}"
                              for line in handle if "/opt/pdk" in line]
        self.assertEqual(offending, [])

    def test_every_deck_reports_its_time(self):
        print("every deck prints its run time for the CPU table")
        silent = []
        for path in sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))):
            with open(path) as handle:
                if not re.search(r"^\s*rusage totalcputime\b", handle.read(), re.M):
                    silent.append(os.path.relpath(path, ROOT))
        self.assertEqual(silent, [])


class NumericsTest(unittest.TestCase):

    def test_no_deck_sets_numerics(self):
        print("no deck or script sets its own tolerances or integration")
        paths = glob.glob(os.path.join(ROOT, "benches", "**", "*.sp"), recursive=True)
        for path in paths:
            with open(path) as handle:
                found = NUMERICS.findall(handle.read())
            self.assertEqual(found, [], path)
        for path in glob.glob(os.path.join(ROOT, "vicsa", "*.py")) + glob.glob(os.path.join(ROOT, "tools", "*.py")):
            with open(path) as handle:
                found = SCRIPT_NUMERICS.findall(handle.read())
            self.assertEqual(found, [], path)

    def test_patterns_catch_loosening(self):
        print("the numerics patterns catch a loosened option in a deck and in a script")
        self.assertTrue(NUMERICS.search(".options xtrtol=7 klu\n"))
        self.assertTrue(NUMERICS.search("option reltol=1e-2\n"))
        self.assertFalse(NUMERICS.search("set wr_vecnames\n"))
        self.assertTrue(SCRIPT_NUMERICS.search('lines.append(".option trtol=7")'))

    def test_configured_numerics(self):
        print("the sign-off configuration runs at trtol=1 and the full step ceiling")
        with open(os.path.join(ROOT, "signoff", "vicsa.toml"), "rb") as handle:
            config = tomllib.load(handle)
        self.assertEqual(config["vars"]["trtol"], "1")
        self.assertEqual(config["vars"]["step_scale"], "1")
        self.assertIn("trtol=$trtol", config["spice"]["options"].split())
        self.assertIn("set step_scale = $step_scale", config["spice"]["init"])

    def test_core_decks_scale_their_ceiling(self):
        print("every transient of the core decks takes its ceiling from step_scale")
        for bench in CORE_BENCHES + ["recal", "write", "offset", "restart"]:
            deck = read(f"benches/{bench}.sp")
            lines = TRAN.findall(deck)
            self.assertTrue(lines, bench)
            self.assertIn("$step_scale", deck, bench)
            for line in lines:
                fields = line.split()
                self.assertEqual(len(fields), 5, line)
                self.assertTrue(fields[1].startswith("$&") and fields[4].startswith("$&"), line)


if __name__ == "__main__":
    unittest.main()
