import os
import shutil
import tempfile
from pathlib import Path

from ..kit import KitError

BLOCKS = ("pga",)
VIEWS = ("pga.sym", "pga.lef", "pga.va")


def publish(folder: Path, name: str, text: str) -> Path:
    """Writes text to folder/name through a partial file renamed over the old
    one once complete, so a failure leaves the old file as it was."""
    if not folder.is_dir():
        raise KitError(f"output folder {folder} does not exist")
    path = folder / name
    partial = folder / f".{name}.{os.getpid()}.part"
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def write(block: str, root: Path, out: Path | None = None) -> list[Path]:
    """Writes the symbol, the LEF abstract and the Verilog-A model of a block
    into out (blocks/BLOCK by default). All three are made in a scratch folder
    first, so a view that cannot be made leaves every earlier one as it was."""
    if block not in BLOCKS:
        raise KitError(f"no views for block {block!r}, known blocks: {', '.join(BLOCKS)}")
    from . import lef, model, symbol

    folder = Path(out) if out is not None else root / "blocks" / block
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".views.", dir=folder) as scratch:
        scratch = Path(scratch)
        symbol.write(root, block, scratch)
        lef.write(root, block, scratch)
        model.write(root, scratch)
        written = []
        for name in VIEWS:
            shutil.move(scratch / name, folder / name)
            written.append(folder / name)
    return written
