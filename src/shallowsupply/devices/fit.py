import json
import os
import shutil
import signal
import sys
from pathlib import Path

from .. import files, kit
from ..spice.runner import Runner
from . import FitError, card, checks, extract, report, sweep
from .model import i_dsat_model, r_tot

LENGTH = 20e-9
FINS = 1
CURRENT_PER_SQUARE = 100e-9
FORMAT = 1


def _say(text):
    print(f"fit-devices: {text}", file=sys.stderr, flush=True)


def command(args):
    corner = kit.check_corner(args.corner)
    for flavour in args.flavours:
        kit.check_flavour(flavour)
    folder = Path(args.build) / "devices"
    files.check_output(folder, FitError)

    # the fit and report of an earlier run stand until _write replaces them with finished ones
    fit, failures = fit_corner(corner, args.flavours, args.build, args.jobs)
    _write(folder, corner, fit, failures)
    for failure in failures:
        _say(f"check failed: {failure}")
    _say(f"wrote {checks.path(args.build, corner)} and {folder / f'{corner}.md'}")
    return 0


def fit_corner(corner, flavours, build, jobs=None):
    corner = kit.check_corner(corner)
    flavours = [kit.check_flavour(flavour) for flavour in dict.fromkeys(flavours)]
    if not flavours:
        raise FitError("no flavour given")
    source = kit.model_card(corner)
    osdi = kit.osdi()
    nominal, temperature = kit.NOMINAL[corner]
    folder = Path(build) / "devices"
    folder.mkdir(parents=True, exist_ok=True)

    # devices and cards
    models = card.read_card(source)
    devices = {}
    for flavour in flavours:
        for polarity in ("n", "p"):
            parameters = card.parameters(models, kit.device_model(polarity, flavour))
            geometry = card.geometry(parameters, LENGTH, FINS, temperature)
            devices[flavour, polarity] = sweep.Device(flavour, polarity, geometry)
    intrinsic = card.intrinsic_card(source, folder / "cards" / f"7nm_{corner}_intrinsic.pm")
    cards = {"full": (source, (source, osdi)), "intrinsic": (intrinsic, (intrinsic, osdi))}
    runner = Runner(build, workers=jobs)

    _say(f"sweeping {len(devices)} devices at {corner}, {temperature:g} C")
    thresholds = measure_thresholds(runner, devices, source, cards["full"][1], corner)

    flavour_v_th = {flavour: extract.flavour_threshold(thresholds[flavour, "n"][0], thresholds[flavour, "p"][0])
                    for flavour in flavours}
    supplies = {flavour: extract.supplies(flavour_v_th[flavour], kit.TRAINING_ALPHAS, nominal) for flavour in flavours}

    # drive and the V_TH check runs
    _say("running drive currents on the full and intrinsic cards, and the V_TH check")
    batch, keys = [], []
    for name, device in devices.items():
        voltages = [supply["v_dd"] for supply in supplies[device.flavour]]
        for kind, (path, inputs) in cards.items():
            batch.append(sweep.drive_job(device, path, inputs, corner, voltages, kind))
            keys.append((name, kind))
        batch.append(sweep.threshold_job(device, source, cards["full"][1], corner, thresholds[name][0]))
        keys.append((name, "threshold"))
    results = dict(zip(keys, runner.run_all(batch)))

    # fit and checks
    fit = {
        "format": FORMAT, "corner": corner, "temperature": temperature, "nominal_supply": nominal,
        "linear_drain": sweep.LINEAR_DRAIN, "current_per_square": CURRENT_PER_SQUARE,
        "training_alphas": list(kit.TRAINING_ALPHAS),
        "card": {"name": source.name, "sha256": files.sha256(source)},
        "intrinsic_card": {"zeroed": list(card.SERIES)},
        "flavours": {},
    }
    failures = []
    for flavour in flavours:
        limiting = "n" if flavour_v_th[flavour] == thresholds[flavour, "n"][0] else "p"
        record = {"v_th": flavour_v_th[flavour], "limiting_device": limiting,
                  "supplies": supplies[flavour], "devices": {}}
        for polarity in ("n", "p"):
            name = (flavour, polarity)
            runs = {kind: results[name, kind] for kind in ("full", "intrinsic", "threshold")}
            record["devices"][polarity], failed = _fit_device(devices[name], thresholds[name], supplies[flavour], runs)
            failures += failed
        fit["flavours"][flavour] = record
    return fit, failures


def measure_thresholds(runner, devices, source, inputs, corner):
    batch = [sweep.sweep_job(device, source, inputs, corner) for device in devices.values()]
    thresholds = {}
    for (name, device), result in zip(devices.items(), runner.run_all(batch)):
        gates, saturated, linear = sweep.sweep_curves(result, corner)
        target = device.geometry.target_current(CURRENT_PER_SQUARE)
        thresholds[name] = (extract.threshold(gates, saturated, target, device.label),
                            extract.threshold(gates, linear, target, device.label + " at 50 mV"))
    return thresholds


def _fit_device(device, thresholds, supplies, results):
    geometry = device.geometry
    v_th, v_th_linear = thresholds
    count = len(supplies)
    full = sweep.drive_currents(results["full"], count)
    intrinsic = sweep.drive_currents(results["intrinsic"], count)

    points = []
    for supply, current, current_intrinsic in zip(supplies, full, intrinsic):
        overdrive = supply["v_dd"] - v_th
        points.append(dict(supply, overdrive=overdrive, i_dsat=current, i_dsat_intrinsic=current_intrinsic,
                           r_tot=overdrive / current, r_tot_intrinsic=overdrive / current_intrinsic))
    training = [point for point in points if point["training"]]
    terms = extract.fit_terms(device.label, [point["overdrive"] for point in training],
                              [point["r_tot"] for point in training], [point["r_tot_intrinsic"] for point in training])

    for point in points:
        point["r_tot_model"] = r_tot(terms, point["v_dd"], v_th)
        point["i_dsat_model"] = i_dsat_model(terms, point["v_dd"], v_th)
        point["residual"] = extract.residual(terms, point["v_dd"], v_th, point["r_tot"])

    target = geometry.target_current(CURRENT_PER_SQUARE)
    current = results["threshold"]["ids"]
    failures, outcome = [], {}
    for name, check, arguments in (("threshold", checks.check_threshold_current, (device.label, current, target)),
                                   ("series", checks.check_series_resistance,
                                    (device.label, terms["r_sd"], geometry.rdsw_hand))):
        try:
            check(*arguments)
            outcome[name] = None
        except FitError as error:
            failures.append(str(error))
            outcome[name] = str(error)

    ratio = terms["r_sd"] / geometry.rdsw_hand if geometry.rdsw_hand > 0 else None
    return {
        "model": device.model, "length": geometry.length, "fins": geometry.fins,
        "width": geometry.width, "l_eff": geometry.l_eff, "target_current": target,
        "v_th_sat": v_th, "v_th_lin": v_th_linear,
        "terms": terms,
        "residuals": {f"{point['alpha']:g}": point["residual"] for point in training},
        "worst_residual": max((point["residual"] for point in training), key=abs),
        "points": points,
        "checks": {
            "threshold": {"gate": v_th, "current": current, "target": target, "error": current / target - 1.0,
                          "limit": checks.THRESHOLD_LIMIT, "failure": outcome["threshold"]},
            "series": {"r_sd": terms["r_sd"], "rdsw": geometry.rdsw, "rdsw_model": geometry.rdsw_model,
                       "hand": geometry.rdsw_hand, "ratio": ratio, "limit": checks.SERIES_FACTOR,
                       "failure": outcome["series"]},
        },
    }, failures


def _write(folder, corner, fit, failures=()):
    """Writes the report and the fit into a build folder of their own beside the old ones, reads the fit back
    there through the loader, and only then renames both over the old ones."""
    folder = Path(folder)
    aside = folder / f".{corner}.{os.getpid()}.part"
    shutil.rmtree(aside, ignore_errors=True)
    written = aside / "devices"
    written.mkdir(parents=True)
    names = (f"{corner}.md", f"{corner}.json")
    try:
        (written / names[0]).write_text(report.markdown(fit, list(failures)))
        (written / names[1]).write_text(json.dumps(fit, indent=1) + "\n")
        checks.replay(checks.load_fit(aside, corner))

        # a Ctrl-C between the renames would pair the new report with the old fit, so SIGINT waits for both
        blocked = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
        try:
            for name in names:
                os.replace(written / name, folder / name)
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, blocked)
    finally:
        shutil.rmtree(aside, ignore_errors=True)
