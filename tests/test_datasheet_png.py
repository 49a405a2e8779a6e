# ==============================================================================
# test_datasheet_png.py  run record in the datasheet's pictures
# ==============================================================================
import pathlib
import struct
import sys
import zlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
import png_source  # noqa: E402


def chunk(kind, body):
    return struct.pack(">I4s", len(body), kind) + body + struct.pack(">I", zlib.crc32(kind + body))


def tiny_png(path):
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    pixels = zlib.compress(b"\x00\x80")
    path.write_bytes(png_source.SIGNATURE + chunk(b"IHDR", header) + chunk(b"IDAT", pixels)
                     + chunk(b"IEND", b""))
    return path


def test_source_round_trip(tmp_path):
    png = tiny_png(tmp_path / "eye.png")
    assert png_source.read_source(png) is None
    png_source.write_source(png, "lane bench at ss, revision abc1234")
    assert png_source.read_source(png) == "lane bench at ss, revision abc1234"
    png_source.write_source(png, "lane bench at ss, revision def5678")
    assert png_source.read_source(png) == "lane bench at ss, revision def5678"
    kinds = [kind for _, _, kind, _ in png_source.chunks(png.read_bytes())]
    assert kinds == [b"IHDR", b"tEXt", b"IDAT", b"IEND"]


@pytest.mark.parametrize("damage", ["crc", "truncated", "signature", "no_end"])
def test_damaged_png_fails(tmp_path, damage):
    png = tiny_png(tmp_path / "eye.png")
    data = bytearray(png.read_bytes())
    if damage == "crc":
        data[20] ^= 0xFF
    elif damage == "truncated":
        data = data[:30]
    elif damage == "signature":
        data[1] = ord("X")
    else:
        data = data[:-12]
    png.write_bytes(bytes(data))
    with pytest.raises(png_source.PngError):
        png_source.read_source(png)


def test_missing_png_fails(tmp_path):
    with pytest.raises(png_source.PngError, match="eye.png"):
        png_source.read_source(tmp_path / "eye.png")
    assert png_source.main([str(tmp_path / "eye.png")]) == 1
    assert png_source.main([str(tmp_path / "eye.png"), "text"]) == 1


def test_caption_takes_the_run_from_the_picture(tmp_path):
    png = tiny_png(tmp_path / "eye_ss.png")
    png_source.write_source(png, "lane bench of demo at ss in the run of revision abc1234")
    lines = datasheet.image("eye_ss.png", "Eye at the slow corner.", tmp_path, set())
    assert lines[0] == ".. figure:: img/eye_ss.png"
    assert " ".join(lines[3:]).split() == ("Eye at the slow corner. Made from the lane bench of demo at ss in "
                                           "the run of revision abc1234.").split()


def test_run_picture_without_its_run_fails(tmp_path):
    tiny_png(tmp_path / "eye_ss.png")
    with pytest.raises(datasheet.DatasheetError, match="no Source text"):
        datasheet.image("eye_ss.png", "Eye.", tmp_path, set())


def test_missing_picture_fails_unless_allowed(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such picture"):
        datasheet.image("ring_layout.png", "Ring.", tmp_path, set())
    lines = datasheet.image("ring_layout.png", "Ring.", tmp_path, {"ring_layout.png"})
    assert lines[0] == ".. figure:: img/ring_layout.png"
