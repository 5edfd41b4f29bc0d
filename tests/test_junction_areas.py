import pathlib
import re
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIN_PITCH = 27e-9
SOURCE_DRAIN_LENGTH = 33e-9
JUNCTIONS = ("asej", "adej", "psej", "pdej")


def device_lines(text):
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("$")[0].split()
        if words and words[0][0] in "nN":
            yield number, words


def value(text, scope):
    text = text.strip("{}")
    text = re.sub(r"(\d)n\b", r"\1e-9", text)
    return eval(text, {"floor": lambda x: float(int(x))}, scope)


def junction_errors(text, where, scope):
    """Every transistor line's junction areas and perimeters against nfin x fin pitch x source-drain length."""
    errors = []
    for number, words in device_lines(text):
        given = dict(word.split("=", 1) for word in words if "=" in word)
        missing = [name for name in ("nfin",) + JUNCTIONS if name not in given]
        if missing:
            errors.append(f"{where}:{number}: {words[0]} gives no {', '.join(missing)}")
            continue
        fins = value(given["nfin"], scope)
        area = fins * FIN_PITCH * SOURCE_DRAIN_LENGTH
        perimeter = 2 * (fins * FIN_PITCH + SOURCE_DRAIN_LENGTH)
        for name, expected in (("asej", area), ("adej", area), ("psej", perimeter), ("pdej", perimeter)):
            got = value(given[name], scope)
            if abs(got - expected) > 1e-3 * expected:
                errors.append(f"{where}:{number}: {words[0]} has {name}={got:.4g} against {expected:.4g}")
    return errors


class JunctionAreas(unittest.TestCase):
    # every parameter that sizes a device in circuits/, each set to a value that no other one takes
    scope = {"nf": 3.0, "unit": 5.0, "scale": 7.0, "n": 11.0,
             **{f"nf{i}": 13.0 + i for i in range(10)}}

    def sources(self):
        files = sorted(ROOT.glob("circuits/**/*.sp")) + sorted(ROOT.glob("benches/**/*.sp"))
        self.assertTrue(files)
        return files

    def test_every_device_line(self):
        errors = []
        lines = 0
        for path in self.sources():
            text = path.read_text()
            lines += sum(1 for _ in device_lines(text))
            errors += junction_errors(text, path.relative_to(ROOT), self.scope)
        self.assertGreater(lines, 600)
        self.assertEqual(errors, [])

    def test_known_line(self):
        line = "Nin dp inp tail vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07"
        self.assertEqual(junction_errors(line, "case", {}), [])

    def test_expression_line(self):
        line = ("Nl c n c vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} "
                "psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)}")
        self.assertEqual(junction_errors(line, "case", {"unit": 5.0}), [])

    def test_missing_perimeter_fails(self):
        line = "Nin dp inp tail vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07"
        self.assertIn("gives no pdej", junction_errors(line, "case", {})[0])

    def test_bare_line_fails(self):
        self.assertEqual(len(junction_errors("Nin dp inp tail vss nmos_lvt l=21n nfin=8", "case", {})), 1)

    def test_area_of_half_the_fins_fails(self):
        line = "Nin dp inp tail vss nmos_lvt l=21n nfin=8 asej=3.564e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07"
        self.assertIn("asej", junction_errors(line, "case", {})[0])

    def test_area_and_perimeter_swapped_fails(self):
        line = "Nin dp inp tail vss nmos_lvt l=21n nfin=8 asej=4.98e-07 adej=7.128e-15 psej=7.128e-15 pdej=4.98e-07"
        self.assertEqual(len(junction_errors(line, "case", {})), 2)

    def test_garbled_value_fails(self):
        line = "Nin dp inp tail vss nmos_lvt l=21n nfin=8 asej=oops adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07"
        with self.assertRaises(Exception):
            junction_errors(line, "case", {})


if __name__ == "__main__":
    unittest.main()
