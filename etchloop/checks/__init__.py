from pathlib import Path


def read_text(path, what, error, shown=None):
    """The text of a file a check needs, or `error` when it is missing, not text or empty."""
    shown = shown or path
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {shown} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise error(f"{what} {shown} is not text") from None
    if not text.strip():
        raise error(f"{what} {shown} is empty")
    return text
