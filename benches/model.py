"""model bench (command): block runs at this corner, then the real-number model's SFDR and linearity yield."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import static  # noqa: E402
from meas.records import MeasurementError, print_figures  # noqa: E402
from model import blocks, run_model  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (folder and header and netlist):
            raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        parameters, nominal = blocks.measure(folder, header, netlist)
        parameters_path = os.path.join(folder, "model_parameters.txt")
        run_model.write_parameters(parameters_path, parameters)
        currents = [parameters[f"current_{k}"] for k in range(run_model.CELLS)]
        sigma = static.unit_sigma_pct(currents)

        image = run_model.compile_model(folder)
        figures = {"unit_sigma_pct": sigma}
        sine, _ = run_model.sine_sfdr(parameters_path, folder, image)
        figures.update(sine)
        figures.update(run_model.linearity_yield(parameters_path, nominal, sigma, folder, image))
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures.update(blocks.summary(parameters))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
