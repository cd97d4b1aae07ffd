import logging
import shutil
from pathlib import Path

import numpy as np
from spicelib import RawRead, SimRunner, SpiceEditor
from spicelib.simulators.ngspice_simulator import NGspiceSimulator


class DeckError(RuntimeError):
    pass


class Ngspice(NGspiceSimulator):
    # plain ngspice syntax, without the LTspice and PSpice compatibility that spicelib sets
    _compatibility_mode = None


def run(deck, folder, name, params=None, ngspice="ngspice"):
    """Run a deck in batch mode through spicelib with some .param values changed; return the raw file.

    The deck's control script writes the rawfile itself. The user's .spiceinit is not read.
    """
    exe = shutil.which(ngspice)
    if exe is None:
        raise DeckError(f"ngspice not found as {ngspice!r}")
    if not Path(deck).is_file():
        raise DeckError(f"no such deck: {deck}")
    simulator = Ngspice.create_from(exe)

    editor = SpiceEditor(str(deck))
    for key, value in (params or {}).items():
        editor.set_parameter(key, value)

    # a rawfile left by an earlier run must not pass for this one
    Path(folder, f"{name}.raw").unlink(missing_ok=True)
    logging.getLogger("spicelib").setLevel(logging.ERROR)
    runner = SimRunner(simulator=simulator, output_folder=str(folder), parallel_sims=1)
    runner.clear_command_line_switches()
    runner.add_command_line_switch("-n", None)
    raw, log = runner.run_now(editor, run_filename=f"{name}.sp", exe_log=True)
    if runner.failSim or raw is None or not Path(raw).is_file():
        raise DeckError(f"{name}: ngspice gave no rawfile (log: {log})")
    return Path(raw)


def read(raw, names):
    """Vectors of a rawfile by name, each as a numpy array; every name must be there."""
    if not Path(raw).is_file():
        raise DeckError(f"no such rawfile: {raw}")
    try:
        data = RawRead(str(raw), verbose=False)
        present = {name.lower(): name for name in data.get_trace_names()}
        missing = [name for name in names if name.lower() not in present]
        if missing:
            raise DeckError(f"{raw}: no vector {', '.join(missing)}")
        vectors = {name: np.real(np.asarray(data.get_trace(present[name.lower()]).get_wave()))
                   for name in names}
    except DeckError:
        raise
    except Exception as error:
        raise DeckError(f"{raw}: unreadable rawfile: {error}") from None

    for name, values in vectors.items():
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise DeckError(f"{raw}: vector {name} is empty or not finite")
    return vectors
