import pathlib
import tempfile
import unittest

from ngspice_table import TableError, as_arrays, read_table


class ReadTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "waves.txt"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        self.path.write_text(text)

    def test_known_columns(self):
        self.write(" time v(a) b\n 0 1 -2\n 1e-12 3 4\n 2e-12 5 6\n")
        table = read_table(self.path, ["a", "b"])
        self.assertEqual(table["time"], [0.0, 1e-12, 2e-12])
        self.assertEqual(table["a"], [1.0, 3.0, 5.0])
        self.assertEqual(table["b"], [-2.0, 4.0, 6.0])

    def test_every_column_when_unnamed(self):
        self.write("time x y\n0 1 2\n1 3 4\n")
        self.assertEqual(sorted(read_table(self.path)), ["time", "x", "y"])

    def test_arrays(self):
        self.write("time x\n0 1\n1 3\n")
        self.assertEqual(list(as_arrays(read_table(self.path))["x"] * 2), [2.0, 6.0])

    def test_missing_file(self):
        with self.assertRaises(TableError):
            read_table(self.path)

    def test_missing_column(self):
        self.write("time a\n0 1\n1 2\n")
        with self.assertRaisesRegex(TableError, "no column b"):
            read_table(self.path, ["b"])

    def test_short_row(self):
        self.write("time a\n0 1\n1\n")
        with self.assertRaisesRegex(TableError, "line 3"):
            read_table(self.path, ["a"])

    def test_garbled_value(self):
        self.write("time a\n0 1\n1 x2\n")
        with self.assertRaisesRegex(TableError, "not numeric"):
            read_table(self.path, ["a"])

    def test_not_finite(self):
        self.write("time a\n0 1\n1 nan\n")
        with self.assertRaisesRegex(TableError, "not finite"):
            read_table(self.path, ["a"])

    def test_time_backwards(self):
        self.write("time a\n1 1\n0 2\n")
        with self.assertRaisesRegex(TableError, "does not increase"):
            read_table(self.path, ["a"])

    def test_too_few_rows(self):
        self.write("time a\n0 1\n1 2\n")
        with self.assertRaisesRegex(TableError, "fewer than 10"):
            read_table(self.path, ["a"], min_rows=10)

    def test_no_time_column(self):
        self.write("a b\n0 1\n")
        with self.assertRaisesRegex(TableError, "time column"):
            read_table(self.path)


if __name__ == "__main__":
    unittest.main()
