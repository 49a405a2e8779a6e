#!/usr/bin/env python3
# ==============================================================================
# png_source.py  run record kept in a PNG text chunk
# ==============================================================================
import argparse
import pathlib
import struct
import sys
import zlib

SIGNATURE = b"\x89PNG\r\n\x1a\n"
KEY = b"Source"


class PngError(Exception):
    pass


def chunks(data):
    if not data.startswith(SIGNATURE):
        raise PngError("not a PNG file")
    offset = len(SIGNATURE)
    while offset < len(data):
        if offset + 8 > len(data):
            raise PngError("truncated chunk header")
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        end = offset + 12 + length
        if end > len(data):
            raise PngError(f"truncated {kind!r} chunk")
        body = data[offset + 8:offset + 8 + length]
        (crc,) = struct.unpack(">I", data[end - 4:end])
        if zlib.crc32(kind + body) != crc:
            raise PngError(f"bad CRC in {kind!r} chunk")
        yield offset, end, kind, body
        offset = end
        if kind == b"IEND":
            return
    raise PngError("no IEND chunk")


def read_source(path):
    """The Source text of a PNG, or None when it has none."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise PngError(f"{path}: {error.strerror}") from None
    found = None
    for _, _, kind, body in chunks(data):
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            if key == KEY:
                found = text.decode("latin-1")
    return found


def write_source(path, text):
    """Put text under the Source key, replacing an earlier one."""
    path = pathlib.Path(path)
    data = path.read_bytes()
    encoded = text.encode("latin-1")
    body = KEY + b"\0" + encoded
    chunk = struct.pack(">I4s", len(body), b"tEXt") + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))

    # The chunk goes right after IHDR, and an older Source chunk is dropped.
    kept = [SIGNATURE]
    for start, end, kind, payload in chunks(data):
        if kind == b"tEXt" and payload.partition(b"\0")[0] == KEY:
            continue
        kept.append(data[start:end])
        if kind == b"IHDR":
            kept.append(chunk)
    path.write_bytes(b"".join(kept))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("text", nargs="?", help="text to store; without it the stored text is printed")
    args = parser.parse_args(argv)
    try:
        if args.text is None:
            text = read_source(args.png)
            if text is None:
                raise PngError(f"{args.png} holds no Source text")
            print(text)
        else:
            write_source(args.png, args.text)
    except (PngError, OSError) as error:
        print(f"png_source: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
