import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scuwa import MeasureError, model, spectrum  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="spectrum of a long pulse train on the real-number model")
    parser.add_argument("--prr", type=float, required=True, help="pulse rate in Hz")
    parser.add_argument("--pulses", type=int, default=32)
    parser.add_argument("--corner", default="tt", help="corner of the committed fit, model/fit_CORNER.svh")
    parser.add_argument("--code", type=int, default=None, help="default: the code trimmed in the fit's run")
    parser.add_argument("--vdd", type=float, default=None, help="default: the corner's supply in the fit's run")
    parser.add_argument("--out", default="build/spectrum")
    args = parser.parse_args()

    fit = ROOT / "model" / f"fit_{args.corner}.svh"
    folder = ROOT / args.out
    try:
        spectrum.check_train(args.prr, args.pulses)
        if not fit.is_file():
            raise MeasureError(f"{fit.relative_to(ROOT)} is missing; make fits copies it from a sign-off run")
        _, supply, trimmed = model.read_parameter_file(fit.read_text())
        vdd = args.vdd if args.vdd is not None else supply
        code = args.code if args.code is not None else trimmed
        if not 0 <= code <= 15:
            raise MeasureError(f"code {code} is outside 0..15")
        if not 1.7 <= vdd <= 1.9:
            raise MeasureError(f"supply {vdd:g} V is outside 1.7 to 1.9 V")
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(fit, folder / "fit.svh")
        train = model.simulate(folder, "train", vdd, code, args.pulses, 1e-9, 1.0 / args.prr)
        pulses = spectrum.train_records(train, args.pulses)
        f, psd = spectrum.train_psd(pulses, args.prr)
        f_esd, esd = spectrum.mean_esd(pulses)
        msr = spectrum.side_lobe_db(f_esd, esd)
    except MeasureError as error:
        sys.exit(f"spectrum: {error}")

    mask = spectrum.mask_dbm_mhz(f)
    name = folder / f"spectrum_{args.corner}.csv"
    with open(name, "w") as handle:
        handle.write(f"# model at {args.corner}, code {code}, {vdd:g} V, {args.pulses} pulses at {args.prr:g} Hz, "
                     f"{spectrum.RBW / 1e6:g} MHz resolution bandwidth\n")
        handle.write("frequency_hz,psd_dbm_mhz,mask_dbm_mhz\n")
        for every in range(0, f.size, max(1, int(round(1e6 / (f[1] - f[0]))))):
            handle.write(f"{f[every]:.6e},{psd[every]:.3f},{mask[every]:.1f}\n")
    top = int(np.argmax(psd))
    margin = np.nanmin(mask - psd)
    print(f"wrote {name.relative_to(ROOT)}")
    print(f"peak {psd[top]:.2f} dBm/MHz at {f[top] / 1e9:.3f} GHz, least margin to the mask {margin:.2f} dB")
    print(f"main-to-side-lobe ratio {msr:.2f} dB")


if __name__ == "__main__":
    main()
