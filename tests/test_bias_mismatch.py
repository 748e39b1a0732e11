"""VBIAS of stv_bias under the kit's mismatch, against a hand estimate from the kit's mismatch parameters."""
import concurrent.futures
import dataclasses
import math
import os
import re
import statistics

import pytest
from scipy import constants

from stelvo import benchrun, ngspice, spec
from tests.test_benches import deck_params

DATA = spec.load()
BIAS = DATA["devices"]["bias"]
CASES = spec.ROOT / "tests" / "cases"
DECK = CASES / "stv_bias_vbias_mismatch.sp"
CORNER = "tt"
VDD = DATA["supply"]["vcc_nom_v"]
SEEDS = tuple(range(1, 31))
WORKERS = min(4, os.cpu_count() or 1)
AGREEMENT = 1.5


class MismatchError(Exception):
    pass


# --- the runs ---

def run_deck(deck, netlists, folder, seed=None, wanted=("vbias_mv",)):
    """One ngspice run of the deck (with a seed, one mismatch sample) in a run folder under folder."""
    folder.mkdir(parents=True, exist_ok=True)
    return benchrun.run(deck, netlists, CORNER, VDD, folder, wanted, seed=seed)


def sample(run, seeds=SEEDS):
    """{seed: figures} of run(seed) for every seed, at most WORKERS runs at once; one failed run fails all."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {seed: pool.submit(run, seed) for seed in seeds}
    found, failed = {}, []
    for seed, future in futures.items():
        try:
            found[seed] = future.result()
        except benchrun.BenchError as error:
            failed.append(f"seed {seed}: {error}")
    if failed:
        raise MismatchError(f"{len(failed)} of {len(seeds)} runs gave no figures:\n  " + "\n  ".join(failed))
    return found


def sample_sigma(samples, name, seeds=SEEDS):
    """Sample standard deviation of one figure over exactly the given seeds, one value each."""
    missing = [seed for seed in seeds if len(samples.get(seed, {}).get(name, [])) != 1]
    extra = sorted(set(samples) - set(seeds))
    if missing or extra:
        raise MismatchError(f"{name}: {len(seeds) - len(missing)} of {len(seeds)} samples hold one value"
                            f" (missing seeds {missing}, unknown seeds {extra})")
    return statistics.stdev(samples[seed][name][0] for seed in seeds)


# --- the kit's mismatch parameters ---

def kit_text(name):
    # Some of the kit's model files carry Latin-1 comments (the micro and degree signs).
    return (ngspice.kit_dir() / "models" / name).read_text(encoding="latin-1")


def number_after(text, key, where):
    match = re.search(rf"\b{key}\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", text, re.IGNORECASE)
    if not match:
        raise MismatchError(f"{where}: no {key}")
    return float(match.group(1))


def block(text, start, end, where):
    match = re.search(rf"^{start}\b(.*?)^{end}\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MismatchError(f"{where}: no block {start}")
    return match.group(1)


@dataclasses.dataclass(frozen=True)
class Mismatch:
    mos: dict          # {"nmos"|"pmos": {"delvto"|"factuo": V or fraction at 1 um2, "dw"|"dl": m}}
    npn_area: float    # sigma of qarea, one npn13G2 instance of any Nx
    rppd: dict         # {"rsh": % at 1 um2, "w"|"l": um at 1 um}
    rppd_sheet: float  # Ohm


def read_kit():
    mos_file = "sg13g2_moslv_mismatch.lib"
    mos_text = kit_text(mos_file)
    mos = {kind: {part: number_after(mos_text, f"sg13g2_lv_{kind}_{part}_mm", mos_file)
                  for part in ("delvto", "factuo", "dw", "dl")} for kind in ("nmos", "pmos")}

    hbt_file = "sg13g2_hbt_mod_mismatch.lib"
    npn = block(kit_text(hbt_file), r"\.subckt npn13G2 ", r"\.ends npn13G2", hbt_file)
    qarea = re.search(r"qarea\s*=\s*'agauss\(\s*([0-9.]+)\s*,\s*([0-9.eE+-]+)\s*,", npn)
    if not qarea:
        raise MismatchError(f"{hbt_file}: no qarea agauss in npn13G2")

    res_file = "resistors_mod_mismatch.lib"
    rppd = block(kit_text(res_file), r"\.subckt rppd ", r"\.ends rppd", res_file)
    corner_file = "cornerRES.lib"
    sheet = block(kit_text(corner_file), r"\.LIB res_typ_mismatch", r"\.ENDL res_typ_mismatch", corner_file)
    return Mismatch(mos=mos, npn_area=float(qarea.group(2)) / float(qarea.group(1)),
                    rppd={part: number_after(rppd, f"smm_{part}", res_file) for part in ("rsh", "w", "l")},
                    rppd_sheet=number_after(sheet, "rsh_rppd", corner_file))


def mos_sigma(kit, kind, size):
    """(sigma Vt in V, sigma of the current factor) of one MOS instance: delvto_mm / sqrt(W L), and factuo_mm /
    sqrt(W L) with dw / W and dl / L (W the total width, in um)."""
    parts = kit.mos[kind]
    area = size["w_um"] * size["l_um"]
    factor = math.hypot(parts["factuo"] / math.sqrt(area), parts["dw"] / (size["w_um"] * 1e-6),
                        parts["dl"] / (size["l_um"] * 1e-6))
    return parts["delvto"] / math.sqrt(area), factor


def rppd_sigma(kit, size):
    """Relative sigma of one rppd (R3_CMC): smm_rsh % / sqrt(W L), smm_w / (W sqrt(L)), smm_l / (L sqrt(W))."""
    w, l = size["w_um"], size["l_um"]
    return math.sqrt((kit.rppd["rsh"] / 100) ** 2 / (w * l) + (kit.rppd["w"] / w) ** 2 / l
                     + (kit.rppd["l"] / l) ** 2 / w)


# --- propagation through stv_bias ---

@dataclasses.dataclass(frozen=True)
class Core:
    thermal: float   # VT
    ratio: float     # n, QB's emitter count over QA's
    r_a: float
    r_2: float
    current: float   # I, each of MP1 and MP2

    @property
    def diode(self):
        return self.thermal * math.log(self.ratio) / self.r_2

    @property
    def vbe(self):
        return self.r_a * (self.current - self.diode)


def nominal_core(kit):
    """I from the spec's tail current through MP4 / MP1 and tail / MREF, RA and R2 from rsh_rppd L / W."""
    feed, source = BIAS["pmos_replica_feed"], BIAS["pmos_src"]
    tail, replica = DATA["devices"]["tail_nmos"], BIAS["replica"]
    assert feed["l_um"] == source["l_um"] and tail["l_um"] == replica["l_um"]
    gain = (feed["w_um"] / source["w_um"]) * (tail["w_um"] / replica["w_um"])
    a_count = BIAS["npn_a_nx"] * BIAS["npn_a_count"]
    b_count = BIAS["npn_b_nx"] * BIAS["npn_b_count"]
    kelvin = ngspice.get(CORNER).temp + constants.zero_Celsius
    return Core(thermal=constants.k * kelvin / constants.e, ratio=b_count / a_count,
                r_a=kit.rppd_sheet * BIAS["r_a"]["l_um"] / BIAS["r_a"]["w_um"],
                r_2=kit.rppd_sheet * BIAS["r_2"]["l_um"] / BIAS["r_2"]["w_um"],
                current=DATA["current"]["tail_ua"] * 1e-6 / gain)


def core_shift(core, e1=0.0, e2=0.0, alpha_a=0.0, alpha_b=0.0, offset=0.0, rho_a=0.0, rho_b=0.0, rho_2=0.0):
    """dI/I of the reference, linearised about RA = RB = R, a = b, I_Q = VT ln(n) / R2 in each diode branch and
    V = VBE(QA) = R (I - I_Q). MP1 and MP2 give I (1 + e1) and I (1 + e2), the QA and QB areas are
    (1 + alpha_a) and (1 + alpha_b), the OTA holds b = a - offset, and RA, RB, R2 are (1 + rho):
        D = dI_QA - dI_QB = I (e1 - e2) - offset / R + (V / R) (rho_a - rho_b)
        R2 dI_QB = VT D / I_Q - VT (alpha_a - alpha_b) - offset - VT ln(n) rho_2
        dV = VT (dI_QA / I_Q - alpha_a)
        dI = dV / R - (V / R) rho_a + dI_QA - I e1
    """
    r, vt, i_q = core.r_a, core.thermal, core.diode
    d = core.current * (e1 - e2) - offset / r + core.vbe / r * (rho_a - rho_b)
    d_qb = (vt * d / i_q - vt * (alpha_a - alpha_b) - offset - vt * math.log(core.ratio) * rho_2) / core.r_2
    d_qa = d_qb + d
    d_vbe = vt * (d_qa / i_q - alpha_a)
    return (d_vbe / r - core.vbe / r * rho_a + d_qa - core.current * e1) / core.current


def vbias_shift(gm_per_a, current_shift=0.0, vt_shift=0.0, factor_shift=0.0):
    """dVBIAS of the replica loop, which holds MREF at I4 = 5 I (1 + e4), MP4's current:
        dVBIAS = dVt(MREF) + (dI4 / I4 - dbeta(MREF) / beta) / (gm / I)(MREF)
    """
    return vt_shift + (current_shift - factor_shift) / gm_per_a


def hand_sigma_mv(kit, core, mref_gm_per_a, mp4_gm_per_a):
    """{device group: sigma of VBIAS in mV}. MP1 and MP2 run at MP4's current density and length, so they take
    MP4's gm/I. QA and QB are arrays of equal instances, so their areas spread by qarea / sqrt(count).
    Left out: MD and MP3 (inside the replica loop, whose gain divides them), the loop amplifier (its offset
    moves only MP4's drain, by a mV or so), MOT (common mode), MLS, RL1, RL2 and QR (they move MREF's drain,
    which reaches VBIAS through MREF's gds / gm, about 0.04), the start-up devices (off), the OTA pair's current
    factor and its loads MOL1, MOL2 (referred to the input by gm(MOL) / gm(MOA), about 0.4, they add a few % to
    the variance)."""
    def current_mv(*terms):
        return 1e3 * math.hypot(*(vbias_shift(mref_gm_per_a, shift * sigma) for shift, sigma in terms))

    mirror = {}
    for name, size in (("source", BIAS["pmos_src"]), ("feed", BIAS["pmos_replica_feed"])):
        vt, factor = mos_sigma(kit, "pmos", size)
        mirror[name] = math.hypot(mp4_gm_per_a * vt, factor)
    ota_vt, _ = mos_sigma(kit, "nmos", BIAS["ota_in"])
    ref_vt, ref_factor = mos_sigma(kit, "nmos", BIAS["replica"])
    qa_count, qb_count = BIAS["npn_a_count"], BIAS["npn_b_count"]
    return {
        "QA1..2": current_mv((core_shift(core, alpha_a=1), kit.npn_area / math.sqrt(qa_count))),
        "QB1..8": current_mv((core_shift(core, alpha_b=1), kit.npn_area / math.sqrt(qb_count))),
        "MOA/MOB": current_mv((core_shift(core, offset=1), math.sqrt(2) * ota_vt)),
        "MP1/MP2/MP4": current_mv((core_shift(core, e1=1), mirror["source"]),
                                  (core_shift(core, e2=1), mirror["source"]), (1.0, mirror["feed"])),
        "RA/RB/R2": current_mv((core_shift(core, rho_a=1), rppd_sigma(kit, BIAS["r_a"])),
                               (core_shift(core, rho_b=1), rppd_sigma(kit, BIAS["r_b"])),
                               (core_shift(core, rho_2=1), rppd_sigma(kit, BIAS["r_2"]))),
        "MREF": 1e3 * math.hypot(vbias_shift(mref_gm_per_a, vt_shift=ref_vt),
                                 vbias_shift(mref_gm_per_a, factor_shift=ref_factor)),
    }


# --- tests ---

def test_deck_tail_is_the_spec():
    params = deck_params(DECK)
    tail = DATA["devices"]["tail_nmos"]
    assert params["tail_w"] == pytest.approx(tail["w_um"] * 1e-6)
    assert params["tail_l"] == pytest.approx(tail["l_um"] * 1e-6)
    assert params["tail_ng"] == tail["ng"]
    assert params["type2_high_below"] == pytest.approx(DATA["levels"]["type2"]["high_below_vcc_v"])


def test_vbias_sigma_against_hand_estimate(netlist_dir, tmp_path):
    netlists = [netlist_dir / "stv_bias.spice"]
    nominal = run_deck(DECK, netlists, tmp_path / "nominal", wanted=("vbias_mv", "mref_gm_per_a", "mp4_gm_per_a"))
    samples = sample(lambda seed: run_deck(DECK, netlists, tmp_path / f"seed{seed:02d}", seed,
                                           wanted=("vbias_mv", "tail_ua")))
    simulated = sample_sigma(samples, "vbias_mv")

    kit = read_kit()
    shares = hand_sigma_mv(kit, nominal_core(kit), nominal["mref_gm_per_a"][0], nominal["mp4_gm_per_a"][0])
    hand = math.sqrt(sum(value ** 2 for value in shares.values()))
    shown = ", ".join(f"{name} {value:.2f}" for name, value in shares.items())
    assert 1 / AGREEMENT <= simulated / hand <= AGREEMENT, \
        f"sigma VBIAS {simulated:.2f} mV simulated, {hand:.2f} mV by hand ({shown})"


def test_run_without_vbias_fails(tmp_path):
    with pytest.raises(benchrun.BenchError, match="^bench_vdd_echo seed 3: no figure vbias_mv"):
        run_deck(CASES / "bench_vdd_echo.sp", [], tmp_path / "echo", seed=3)


def test_one_failed_run_fails_the_sample():
    def run(seed):
        if seed == 17:
            raise benchrun.BenchError(f"stv_bias_vbias_mismatch seed {seed}: ngspice printed no figure")
        return {"vbias_mv": [588.0 + seed / 10]}

    with pytest.raises(MismatchError, match="1 of 30 runs gave no figures:\n  seed 17: "):
        sample(run)


@pytest.mark.parametrize("drop", [(30,), (1, 2)])
def test_fewer_values_fail(drop):
    samples = {seed: {"vbias_mv": [588.0 + seed / 10]} for seed in SEEDS if seed not in drop}
    with pytest.raises(MismatchError, match=f"vbias_mv: {30 - len(drop)} of 30 samples"):
        sample_sigma(samples, "vbias_mv")


def test_seed_with_two_values_fails():
    samples = {seed: {"vbias_mv": [588.0]} for seed in SEEDS}
    samples[5] = {"vbias_mv": [588.0, 589.0]}
    with pytest.raises(MismatchError, match=r"missing seeds \[5\]"):
        sample_sigma(samples, "vbias_mv")
