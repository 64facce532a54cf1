import math

import numpy as np
import pytest

from stofrac.measurements import ringnoise, spice

PERIOD = 200e-12
STEP = 1e-12
CHARGE = 10e-15
RISE = {"x0": 0.0, "x1": 2 / 3, "x2": 1 / 3}


def ring_isf(phase):
    return 0.5e12 + 2e12 * np.cos(phase)


VRING_ISF = 1.3e12


def add_kick(current, index, charge):
    """A triangle 4 ps wide centred 2 ps after index, of the given charge."""
    peak = charge / (2 * STEP)
    current[index + 1:index + 4] += [peak / 2, peak, peak / 2]


def kicked_ring(isf=ring_isf, kick_charge=CHARGE, step_charge=CHARGE, drift=2e-3, kicks=5, spacing=3.6):
    """Waveforms of a three-stage ring whose phase jumps by ISF times step_charge at each kick, with kick
    currents of kick_charge, and the own phase and expected ISF of every kick."""
    first = 6 * PERIOD
    schedule = []
    for j in range(4 * kicks):
        node = ringnoise.NODES[j % 4]
        schedule.append((round((first + j * spacing * PERIOD) / STEP) * STEP, node))
    stop = schedule[-1][0] + 3 * PERIOD
    time = np.arange(0, stop, STEP)
    free = 2 * math.pi * time / PERIOD * (1 + drift * time / stop)
    phase = free.copy()
    expected = []
    for kick_time, node in schedule:
        before = np.interp(kick_time + 2 * STEP, time, phase)
        own = (before / (2 * math.pi) - RISE.get(node, 0.0)) % 1.0 * 2 * math.pi
        value = isf(own) if node != "vring" else VRING_ISF
        phase = phase + value * step_charge * (time >= kick_time + 2 * STEP)
        expected.append((node, own, value))
    waves = {node: 0.25 + 0.25 * np.sin(phase - 2 * math.pi * RISE[node]) for node in ringnoise.RING_NODES}
    waves["vring"] = np.full_like(time, 0.52)
    currents = {}
    for node in ringnoise.NODES:
        currents[node] = np.zeros_like(time)
        for kick_time, kicked in schedule:
            if kicked == node:
                add_kick(currents[node], int(round(kick_time / STEP)), kick_charge)
    kicks = {node: ringnoise.kick_pulses(time, current) for node, current in currents.items()}
    return time, waves, kicks, expected, currents


def test_kick_pulses_read_time_and_charge():
    time = np.arange(0, 100e-12, 1e-12)
    current = np.zeros_like(time)
    current[20:25] = [0, 2.5e-3, 5e-3, 2.5e-3, 0]
    current[60:65] = [0, 5e-3, 10e-3, 5e-3, 0]
    times, charges = ringnoise.kick_pulses(time, current)
    assert times == pytest.approx([22e-12, 62e-12], abs=1e-15)
    assert charges == pytest.approx([10e-15, 20e-15], rel=1e-9)


def test_known_isf_comes_back_from_its_kicks():
    time, waves, kicks, expected, _ = kicked_ring()
    records, period = ringnoise.impulse_sensitivity(time, waves, kicks)
    assert period == pytest.approx(PERIOD, rel=5e-3)
    assert len(records) == len(expected)
    for record, (node, own, value) in zip(records, expected):
        assert record["node"] == node
        if node != "vring":
            assert record["own_phase_rad"] == pytest.approx(own, abs=0.02)
        assert record["phase_step_rad"] / record["charge_c"] == pytest.approx(value, abs=0.02 * 2.5e12)


def test_pooled_shape_follows_each_node_frame():
    time, waves, kicks, _, _ = kicked_ring(drift=2e-4)
    records, _ = ringnoise.impulse_sensitivity(time, waves, kicks)
    phase, isf = ringnoise.pooled_ring_isf(records)
    assert phase.size == 15
    assert np.max(np.diff(np.append(phase, phase[0] + 2 * math.pi))) < 2 * 2 * math.pi / 15
    assert isf == pytest.approx(ring_isf(phase), abs=0.05e12)

    sequences = ringnoise.edge_sequences(time, waves)
    assert ringnoise.node_rise_phase(sequences, "x2") == pytest.approx(2 * math.pi / 3, abs=0.02)
    assert ringnoise.node_rise_phase(sequences, "x1") == pytest.approx(4 * math.pi / 3, abs=0.02)
    at = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    node_isf = ringnoise.node_isf(records, sequences, at)
    assert node_isf["x1"] == pytest.approx(ring_isf(at - 4 * math.pi / 3), abs=0.4e12)
    assert np.max(np.abs(node_isf["x1"] - ring_isf(at))) > 2e12
    assert node_isf["vring"] == pytest.approx(np.full(12, VRING_ISF), rel=0.02)


def test_sign_of_the_step_follows_the_charge():
    time, waves, kicks, expected, _ = kicked_ring(isf=lambda phase: -ring_isf(phase))
    records, _ = ringnoise.impulse_sensitivity(time, waves, kicks)
    for record, (node, _, value) in zip(records, expected):
        if node != "vring":
            assert np.sign(record["phase_step_rad"]) == np.sign(value) or abs(value) < 0.1e12


def test_factor_of_two_in_kick_charge_shows():
    time, waves, kicks, expected, _ = kicked_ring(kick_charge=2 * CHARGE)
    records, _ = ringnoise.impulse_sensitivity(time, waves, kicks)
    for record, (node, _, value) in zip(records, expected):
        assert record["charge_c"] == pytest.approx(2 * CHARGE, rel=1e-6)
        if abs(value) > 0.5e12:
            assert record["phase_step_rad"] / record["charge_c"] == pytest.approx(value / 2, rel=0.03)
    with pytest.raises(ValueError):
        ringnoise.check_kicks(kicks, CHARGE)


def test_white_noise_gives_the_closed_form_phase_noise():
    isf = np.full(12, 2e12)
    frequency = 5e9 * np.logspace(-6, 0, 7)
    white = 1e-22
    rate, shares = ringnoise.rate_psd({"device": (isf, np.full((12, 7), white))}, frequency)
    assert rate == pytest.approx(np.full(7, (2e12) ** 2 * white), rel=1e-12)

    offsets = np.array([1e5, 1e6, 1e7])
    s_phi = ringnoise.s_phi(offsets, frequency, rate)
    assert s_phi[1] == pytest.approx((2e12) ** 2 * white / (2 * math.pi * 1e6) ** 2, rel=1e-9)
    assert 10 * np.log10(s_phi[1] / s_phi[0]) == pytest.approx(-20, abs=1e-6)
    assert 10 * np.log10(s_phi[2] / s_phi[1]) == pytest.approx(-20, abs=1e-6)


def test_white_noise_sees_the_rms_of_the_isf():
    phase = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    isf = 1e12 * (1 + 3 * np.cos(phase))
    frequency = 5e9 * np.logspace(-6, 0, 7)
    rate, _ = ringnoise.rate_psd({"device": (isf, np.full((12, 7), 1e-22))}, frequency)
    assert rate == pytest.approx(np.full(7, 1e24 * 5.5 * 1e-22), rel=1e-9)


def test_flicker_sees_the_mean_of_the_isf():
    phase = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    isf = 1e12 * (1 + 3 * np.cos(phase))
    frequency = 5e9 * np.logspace(-6, 0, 7)
    flicker = 1e-16
    psd = np.tile(flicker / frequency, (12, 1))
    rate, _ = ringnoise.rate_psd({"device": (isf, psd)}, frequency)
    # the mean of the ISF, not its rms, sets the low-frequency part
    harmonics = 1e24 * (5.5 - 1) * flicker / frequency[-1]
    assert rate == pytest.approx(1e24 * flicker / frequency + harmonics, rel=1e-9)
    assert rate[0] == pytest.approx(1e24 * flicker / frequency[0], rel=1e-3)

    # slope of -30 dB a decade well below the flicker corner
    s_phi = ringnoise.s_phi(np.array([1e4, 1e5]), frequency, rate)
    assert 10 * np.log10(s_phi[1] / s_phi[0]) == pytest.approx(-30, abs=0.2)


def test_flicker_uses_the_signed_product_of_isf_and_amplitude():
    phase = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    isf = 1e12 * np.cos(phase)
    amplitude = 1 + np.cos(phase)
    frequency = np.array([1e3, 1e9])
    psd = np.outer(amplitude ** 2, 1e-16 / frequency)
    rate, _ = ringnoise.rate_psd({"device": (isf, psd)}, frequency)
    direct = (np.mean(isf * amplitude)) ** 2 * 1e-16 / frequency[0]
    assert np.mean(isf * amplitude) == pytest.approx(0.5e12)
    assert rate[0] == pytest.approx(direct, rel=1e-3)


def test_pmos_noise_sees_the_difference_of_its_nodes():
    points = 12
    table = {}
    for stage in range(3):
        table[(f"x{stage}", "n")] = np.full((points, 2), 0.0)
        table[(f"x{stage}", "p")] = np.full((points, 2), 1e-11)
        table[(f"x{stage}", "total")] = np.full((points, 2), 1e-11)
    table[("vring", "total")] = np.full((points, 2), math.sqrt(3) * 1e-11)
    table[("vring", "bypass")] = np.zeros((points, 2))
    isf = {node: np.full(points, 2e12) for node in ringnoise.RING_NODES}
    isf["vring"] = np.full(points, 1.5e12)
    sources = ringnoise.noise_sources(table, isf)
    assert sources["x0_pmos"][0] == pytest.approx(np.full(points, 0.5e12))
    assert sources["vring_other"][1] == pytest.approx(np.zeros((points, 2)), abs=1e-30)
    rate, _ = ringnoise.rate_psd(sources, np.array([1e6, 5e9]))
    assert rate == pytest.approx(np.full(2, 3 * (0.5e12) ** 2 * 1e-22), rel=1e-6)


def test_the_bypass_is_a_source_of_its_own_at_vring():
    points = 12
    table = {}
    for stage in range(3):
        table[(f"x{stage}", "n")] = np.zeros((points, 2))
        table[(f"x{stage}", "p")] = np.full((points, 2), 1e-11)
        table[(f"x{stage}", "total")] = np.full((points, 2), 1e-11)
    # vring carries the three pmos, the bypass at 2e-11 and 1e-11 of the header
    table[("vring", "total")] = np.full((points, 2), math.sqrt(3 + 4 + 1) * 1e-11)
    table[("vring", "bypass")] = np.full((points, 2), 2e-11)
    isf = {node: np.full(points, 2e12) for node in ringnoise.RING_NODES}
    isf["vring"] = np.full(points, 1.5e12)
    sources = ringnoise.noise_sources(table, isf)
    assert sources["vring_bypass"][1] == pytest.approx(np.full((points, 2), 4e-22))
    assert sources["vring_other"][1] == pytest.approx(np.full((points, 2), 1e-22))
    rate, shares = ringnoise.rate_psd(sources, np.array([1e6, 5e9]))
    assert shares["vring_bypass"] == pytest.approx(4 * shares["vring_other"])


def test_a_source_takes_its_fraction_of_the_spectrum():
    analysis = np.array([1e3, 1e6, 1e9])
    rate = np.array([4.0, 2.0, 1.0])
    share = np.array([1.0, 1.0, 0.5])
    offsets = np.array([1e3, 1e6, 1e9])
    spectrum = np.array([10.0, 20.0, 30.0])
    part = ringnoise.source_phase_noise(offsets, analysis, rate, share, spectrum)
    assert part == pytest.approx([2.5, 10.0, 15.0])
    with pytest.raises(ValueError):
        ringnoise.source_phase_noise(offsets, analysis, rate, np.array([1.0, 3.0, 0.5]), spectrum)
    with pytest.raises(ValueError):
        ringnoise.source_phase_noise(offsets, analysis, rate, np.array([1.0, -1.0, 0.5]), spectrum)
    with pytest.raises(ValueError):
        ringnoise.source_phase_noise(offsets, analysis, rate, share[:2], spectrum)


def test_rotation_moves_each_stage_a_third_of_a_cycle():
    table = {}
    for stage in range(3):
        for quantity in ("total", "n", "p"):
            table[(f"x{stage}", quantity)] = np.array([[10 * stage + k] for k in range(4)], dtype=float)
    table[("vring", "total")] = np.array([[100.0 + k] for k in range(4)])
    table[("vring", "bypass")] = np.array([[50.0 + k] for k in range(4)])
    whole = ringnoise.rotated_table(table, 4)
    assert whole[("x0", "n")][:, 0] == pytest.approx([0, 1, 2, 3, 10, 11, 12, 13, 20, 21, 22, 23])
    assert whole[("x2", "p")][:, 0] == pytest.approx([20, 21, 22, 23, 0, 1, 2, 3, 10, 11, 12, 13])
    assert whole[("vring", "total")][:, 0] == pytest.approx([100, 101, 102, 103] * 3)
    with pytest.raises(ValueError):
        ringnoise.rotated_table(table, 5)


def noise_log(points, frequencies, skip=None, value="1e-11", total=None, vring=None):
    lines = []
    for k in range(points):
        for j in range(frequencies):
            for stage in range(3):
                lines.append(f"x{stage}_{k}_{j}_total = {total or value}")
                for quantity in ("n", "p"):
                    lines.append(f"x{stage}_{k}_{j}_{quantity} = {value}")
            lines.append(f"vring_{k}_{j}_total = {vring or value}")
            lines.append(f"vring_{k}_{j}_bypass = {value}")
    lines += [f"points = {points}", f"frequencies = {frequencies}", "reached = 1"]
    return "\n".join(line for line in lines if line.split(" =")[0] != skip)


def test_noise_table_reads_every_figure():
    table = ringnoise.noise_table(noise_log(4, 7), 4)
    assert table[("x1", "p")].shape == (4, 7)
    assert table[("vring", "total")][3, 6] == pytest.approx(1e-11)
    assert table[("vring", "bypass")][3, 6] == pytest.approx(1e-11)


@pytest.mark.parametrize("log", [noise_log(4, 7, skip="x2_3_6_n"), noise_log(4, 7, skip="vring_2_4_bypass"), noise_log(4, 7, value="-1e-11"),
                                 noise_log(4, 7, value="nan"), noise_log(3, 7), noise_log(4, 7).replace(
                                     "reached = 1", "reached = 0")])
def test_noise_table_refuses_a_bad_log(log):
    with pytest.raises(ValueError):
        ringnoise.noise_table(log, 4)


def write_impulse_file(path, time, waves, kick_currents, drop=None, garble=False):
    names = ["time", *ringnoise.NODE_COLUMNS.values(), *ringnoise.KICK_COLUMNS.values()]
    columns = [time, *[waves[node] for node in ringnoise.NODES], *[kick_currents[node] for node in ringnoise.NODES]]
    keep = [i for i, name in enumerate(names) if name != drop]
    with open(path, "w") as handle:
        handle.write(" ".join(names[i] for i in keep) + "\n")
        for row in range(time.size):
            handle.write(" ".join(f"{columns[i][row]:.12e}" for i in keep) + "\n")
        if garble:
            handle.write("1.0 nonsense\n")


def impulse_inputs():
    time = np.arange(0, 2e-9, 1e-12)
    waves = {node: 0.25 + 0.25 * np.sin(2 * math.pi * time / PERIOD - 2 * math.pi * RISE.get(node, 0))
             for node in ringnoise.RING_NODES}
    waves["vring"] = np.full_like(time, 0.52)
    currents = {}
    for index, node in enumerate(ringnoise.NODES):
        current = np.zeros_like(time)
        for start in (300 + 100 * index, 800 + 100 * index, 1300 + 100 * index):
            add_kick(current, start, 10e-15)
        currents[node] = current
    return time, waves, currents


def test_impulse_file_is_read(tmp_path):
    time, waves, currents = impulse_inputs()
    path = tmp_path / "isf.txt"
    write_impulse_file(path, time, waves, currents)
    read_time, read_waves, kicks = ringnoise.read_impulse_run(path)
    assert read_time == pytest.approx(time)
    assert read_waves["x2"] == pytest.approx(waves["x2"], abs=1e-12)
    ringnoise.check_kicks(kicks, 10e-15)
    assert kicks["vring"][0] == pytest.approx([602e-12, 1102e-12, 1602e-12], abs=1e-15)


def test_missing_or_garbled_impulse_file_raises(tmp_path):
    time, waves, currents = impulse_inputs()
    with pytest.raises(ValueError):
        ringnoise.read_impulse_run(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    write_impulse_file(garbled, time, waves, currents, garble=True)
    with pytest.raises(ValueError):
        ringnoise.read_impulse_run(garbled)
    short = tmp_path / "short.txt"
    write_impulse_file(short, time, waves, currents, drop="i(vkick3)")
    with pytest.raises(ValueError):
        ringnoise.read_impulse_run(short)
    silent = dict(currents, x1=np.zeros_like(time))
    quiet = tmp_path / "quiet.txt"
    write_impulse_file(quiet, time, waves, silent)
    with pytest.raises(ValueError):
        ringnoise.read_impulse_run(quiet)


def test_a_node_with_too_few_kicks_raises():
    time, waves, currents = impulse_inputs()
    kicks = {node: ringnoise.kick_pulses(time, current) for node, current in currents.items()}
    kicks["x1"] = (kicks["x1"][0][:2], kicks["x1"][1][:2])
    with pytest.raises(ValueError):
        ringnoise.check_kicks(kicks, 10e-15)


def test_figure_of_merit():
    assert ringnoise.figure_of_merit(-100.0, 1e6, 5e9, 10e-3) == pytest.approx(-100 - 73.9794 + 10, abs=1e-3)
    with pytest.raises(ValueError):
        ringnoise.figure_of_merit(-100.0, 1e6, 5e9, 0.0)


def test_offsets_outside_the_analysis_raise():
    frequency = np.array([1e4, 1e8])
    with pytest.raises(ValueError):
        ringnoise.s_phi(np.array([1e3]), frequency, np.array([1.0, 1.0]))
    with pytest.raises(ValueError):
        ringnoise.s_phi(np.array([1e5]), frequency, np.array([1.0, 0.0]))


def test_flicker_corner_of_a_one_over_f_excess():
    frequency = 5e9 * np.logspace(-6, 0, 7)
    assert ringnoise.flicker_corner(frequency, 1 + 4e5 / frequency) == pytest.approx(4e5, rel=1e-3)
    assert ringnoise.flicker_corner(frequency, 1 + 4e4 / frequency) == pytest.approx(4e4, rel=1e-3)


def ring_runs(tmp_path, calls, stuck=()):
    """A stand-in deck runner for a kicked ring, whose labels in stuck find no operating point."""
    time, waves, _, _, currents = kicked_ring()

    def run(deck, values, label):
        calls.append((deck, dict(values), label))
        if label in stuck:
            raise spice.InitialPointError("no initial time point")
        folder = tmp_path / label
        folder.mkdir()
        if deck == "isf":
            write_impulse_file(folder / "isf.txt", time, waves, currents)
            return "charge = 1e-14\nsupply_current_a = 11.4e-3\npower_w = 8e-3\nreached = 1\ncpu_s = 20.0\n", folder
        # every source 1e-22 A^2/Hz: each inverter device, what else is at each node, and at vring
        return noise_log(4, 7, value="1e-11", total=f"{math.sqrt(3) * 1e-11}", vring="2e-11") + "\ncpu_s = 1.5\n", folder

    return run


def test_ring_phase_noise_from_its_two_runs(tmp_path):
    calls = []
    result = ringnoise.ring_phase_noise(ring_runs(tmp_path, calls), 7, 0.327, "lock", 1 / PERIOD)
    assert [call[0] for call in calls] == ["isf", "ringnoise"]
    assert [call[2] for call in calls] == ["lock_isf", "lock_noise"]
    assert calls[1][1]["points"] == 4
    assert 0 <= calls[1][1]["x2_3"] <= 0.5 and calls[1][1]["vring_0"] == pytest.approx(0.52)
    assert "x0_4" not in calls[1][1]
    assert result["frequency_hz"] == pytest.approx(1 / PERIOD, rel=5e-3)
    assert result["power_w"] == pytest.approx(8e-3)
    assert result["kick_fraction"] == pytest.approx(1e-14 * 3 / PERIOD / 11.4e-3, rel=5e-3)
    assert result["cpu_s"] == {"isf": 20.0, "noise": 1.5}
    assert set(result["isf"]) == set(ringnoise.NODES)
    assert result["offset_hz"].size >= 200
    assert result["offset_hz"][0] == pytest.approx(1e4) and result["offset_hz"][-1] == pytest.approx(1e8)

    # white sources everywhere: -20 dB a decade and the level of the sources through their ISFs
    slope = np.diff(np.log10(result["s_phi"])) / np.diff(np.log10(result["offset_hz"]))
    assert slope == pytest.approx(np.full(slope.size, -2.0), abs=1e-6)
    isf = result["bias_isf"]
    expected = 0.0
    for node in ringnoise.RING_NODES:
        expected += 2 * np.mean(isf[node] ** 2) * 1e-22 + np.mean((isf[node] - isf["vring"]) ** 2) * 1e-22
    expected += np.mean(isf["vring"] ** 2) * 1e-22
    at_1mhz = expected / (2 * math.pi * 1e6) ** 2
    assert result["l_1mhz_dbc"] == pytest.approx(10 * math.log10(at_1mhz / 2), abs=1e-6)
    assert ringnoise.phase_noise(result, 1e6) == pytest.approx(at_1mhz, rel=1e-9)
    assert result["fom_db"] == pytest.approx(result["l_1mhz_dbc"] - 20 * math.log10(result["frequency_hz"] / 1e6)
                                             + 10 * math.log10(8), abs=1e-9)


def test_ring_phase_noise_refuses_a_run_that_stopped(tmp_path):
    time, waves, _, _, currents = kicked_ring()

    def run(deck, values, label):
        folder = tmp_path / label
        folder.mkdir()
        write_impulse_file(folder / "isf.txt", time, waves, currents)
        return "charge = 1e-14\nsupply_current_a = 11.4e-3\npower_w = 8e-3\nreached = 0\ncpu_s = 20.0\n", folder

    with pytest.raises(ValueError):
        ringnoise.ring_phase_noise(run, 7, 0.327, "lock", 1 / PERIOD)


def test_an_impulse_run_without_an_operating_point_starts_again_higher(tmp_path):
    calls = []
    result = ringnoise.ring_phase_noise(ring_runs(tmp_path, calls, stuck=("lock_isf",)), 7, 0.327, "lock", 1 / PERIOD)
    assert [call[2] for call in calls] == ["lock_isf", "lock_isf_restart", "lock_noise"]
    assert "start" not in calls[0][1] and calls[1][1]["start"] == ringnoise.ISF_RESTART
    assert result["folders"]["isf"].endswith("lock_isf_restart")


def test_an_impulse_run_that_fails_otherwise_or_twice_fails(tmp_path):
    def other(deck, values, label):
        raise spice.SimulationError("ngspice exited 1")

    with pytest.raises(spice.SimulationError):
        ringnoise.ring_phase_noise(other, 7, 0.327, "lock", 1 / PERIOD)

    labels = []

    def twice(deck, values, label):
        labels.append(label)
        raise spice.InitialPointError("no initial time point")

    with pytest.raises(spice.InitialPointError):
        ringnoise.ring_phase_noise(twice, 7, 0.327, "lock", 1 / PERIOD)
    assert labels == ["lock_isf", "lock_isf_restart"]
