from pathlib import Path


def replace_between(path, begin, end, block):
    """Put block (which starts with begin and ends with end) in place of the marked part of the file."""
    path = Path(path)
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"{path} has no '{begin}' and '{end}' markers")
    head, rest = text.split(begin, 1)
    path.write_text(head + block + rest.split(end, 1)[1])
