import math

import pytest

from tiles.ota.command import BenchError, read_raw, read_vectors, save_lines

from conftest import write_raw

VALUES = {"v(out)": 0.375, "i(@m.xdut.xm4.mnfet[id])": 1.2e-4, "v(@m.xdut.xm4.mnfet[vth])": 0.45,
          "@m.xdut.xm4.mnfet[gm]": 6.2e-3}


def test_values_are_read_under_the_names_that_were_saved(tmp_path):
    values = read_raw(write_raw(tmp_path / "op.raw", VALUES))
    assert values == {"v(out)": 0.375, "@m.xdut.xm4.mnfet[id]": 1.2e-4, "@m.xdut.xm4.mnfet[vth]": 0.45,
                      "@m.xdut.xm4.mnfet[gm]": 6.2e-3}


def test_vectors_are_found_whatever_their_case(tmp_path):
    path = write_raw(tmp_path / "op.raw", VALUES)
    assert read_vectors(path, ["@M.xdut.XM4.mnfet[gm]", "v(out)"]) == {"@M.xdut.XM4.mnfet[gm]": 6.2e-3,
                                                                        "v(out)": 0.375}


def test_a_missing_vector_is_named(tmp_path):
    path = write_raw(tmp_path / "op.raw", VALUES)
    with pytest.raises(BenchError, match=r"op.raw holds no @m.xdut.xm5.mnfet\[gm\]$"):
        read_vectors(path, ["v(out)", "@m.xdut.xm5.mnfet[gm]"])
    with pytest.raises(BenchError, match="holds no v\\(inn\\) nor 1 other vectors"):
        read_vectors(path, ["v(inn)", "v(inp)", "v(out)"])


def garbled(path, change):
    data = write_raw(path, VALUES).read_bytes()
    path.write_bytes(change(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data.replace(b"Binary:", b"Values:"), "not a binary raw file"),
    (lambda data: data.replace(b"No. Variables: 4", b"No. Variables: four"), "no readable count"),
    (lambda data: data.replace(b"\t2\t", b"\t7\t"), "unparsed variable line"),
    (lambda data: data[:-1], "lists 4 of 4 variables with 31 bytes"),
    (lambda data: data + b"\0" * 8, "with 40 bytes"),
    (lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 5"), "lists 4 of 5 variables"),
], ids=["ascii", "count", "index", "short", "long", "more_listed"])
def test_garbled_raw_file_fails(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        read_raw(garbled(tmp_path / "op.raw", change))


@pytest.mark.parametrize("flags, points", [("complex", 1), ("real", 2)])
def test_anything_but_one_real_point_fails(tmp_path, flags, points):
    with pytest.raises(BenchError, match="not one real point"):
        read_raw(write_raw(tmp_path / "op.raw", VALUES, flags=flags, points=points))


def test_a_value_that_is_not_finite_fails(tmp_path):
    with pytest.raises(BenchError, match="@m.xdut.xm4.mnfet\\[gm\\] is not finite"):
        read_raw(write_raw(tmp_path / "op.raw", dict(VALUES, **{"@m.xdut.xm4.mnfet[gm]": math.nan})))


def test_a_file_that_was_not_written_fails(tmp_path):
    with pytest.raises(BenchError, match="op.raw was not written"):
        read_raw(tmp_path / "op.raw")


def test_save_lines_hold_every_vector_once():
    vectors = [f"@m.xdut.x{index}.mnfet[gm]" for index in range(45)]
    lines = save_lines(vectors)
    assert len(lines) == 3 and all(line.startswith("save ") for line in lines)
    assert [word for line in lines for word in line.split()[1:]] == vectors
