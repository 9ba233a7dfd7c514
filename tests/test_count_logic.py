"""Frequency-count path under Icarus against its Python references, directed searches and synthesis."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hakea.logic.count import BandSearch, CountSync, FreqCount, FreqLock, PrescalerCounter, gray, prescaler_gray, ungray

ROOT = Path(__file__).resolve().parent.parent
BENCH = "tests/logic/tb_count_vectors.sv"
SOURCES = {
    "prescaler_counter": "rtl/prescaler_counter.sv",
    "count_sync": "rtl/count_sync.sv",
    "freq_count": "rtl/freq_count.sv",
    "band_search": "rtl/band_search.sv",
    "freq_lock": "rtl/freq_lock.sv",
}
TOPS = {
    "prescaler_counter": "tb_prescaler_counter_vectors",
    "count_sync": "tb_count_sync_vectors",
    "freq_count": "tb_freq_count_vectors",
    "search": "tb_count_search_vectors",
}
COLUMNS = {
    "prescaler_counter": ("rst_n", "pulses"),
    "count_sync": ("rst_n", "count_gray"),
    "freq_count": ("rst_n", "start", "target", "count"),
    "search": ("rst_n", "band_start", "lock_start", "select", "target", "dither"),
}
OUTPUTS = {
    "prescaler_counter": PrescalerCounter.OUTPUTS,
    "count_sync": CountSync.OUTPUTS,
    "freq_count": FreqCount.OUTPUTS,
    "search": ("count_gray", "count", "meter_busy", "meter_done", "measured", "faster", "distance",
               "band_measure", "band", "band_busy", "band_done",
               "lock_measure", "u", "lock_busy", "lock_done", "lock_distance", "out_of_range"),
}
# registers of each module that synthesis must keep (the Gray MSB is the binary MSB)
FLOPS = {"prescaler_counter": 5, "count_sync": 20, "freq_count": 46, "band_search": 45, "freq_lock": 62}

TRIAL = 70
TARGETS = (192, 256, 320, 384)


class BenchError(RuntimeError):
    """A bench run that did not give one readable result line per vector."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def build(folder, sources, bench):
    vvp = Path(folder) / f"{bench}.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-s", TOPS[bench], "-o", str(vvp), str(ROOT / BENCH),
                           *map(str, sources)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return vvp


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    sources = [ROOT / name for name in SOURCES.values()]
    return {bench: build(folder, sources, bench) for bench in TOPS}


def vector_text(bench, rows):
    return "".join(" ".join(f"{row[name]:x}" for name in COLUMNS[bench]) + "\n" for row in rows)


def rate_text(rates):
    return "".join(f"{rate:x}\n" for rate in rates)


def read_results(bench, text):
    """One dict of outputs per line of the bench's result file, or BenchError."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != len(OUTPUTS[bench]):
            raise BenchError(f"result line {number} has {len(fields)} fields")
        try:
            rows.append(dict(zip(OUTPUTS[bench], (int(field, 16) for field in fields))))
        except ValueError:
            raise BenchError(f"result line {number} is not a set of hex numbers: {line!r}") from None
    return rows


def simulate(vvp, folder, bench, rows=None, text=None, rates=None, rate_file=None):
    """RTL outputs for each vector, or BenchError when the run gives no full set of results."""
    folder = Path(folder)
    vectors, results = folder / f"{bench}_vectors.txt", folder / f"{bench}_results.txt"
    results.unlink(missing_ok=True)
    if text is None and rows is not None:
        text = vector_text(bench, rows)
    if text is not None:
        vectors.write_text(text)
    command = [tool("vvp"), "-n", str(vvp), f"+vectors={vectors}", f"+results={results}"]
    if bench == "search":
        if rate_file is None:
            rate_file = folder / "rates.txt"
            rate_file.write_text(rate_text(rates))
        command.append(f"+rates={rate_file}")
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise BenchError(f"the bench stopped with code {done.returncode}: {(done.stdout + done.stderr)[-1500:]}")
    cycles = re.findall(r"^cycles = (\d+)$", done.stdout, re.M)
    expected = None if rows is None else len(rows)
    if len(cycles) != 1 or (expected is not None and int(cycles[0]) != expected):
        raise BenchError(f"the bench ran {cycles} cycles for {expected} vectors")
    outputs = read_results(bench, results.read_text())
    if len(outputs) != int(cycles[0]) or not outputs:
        raise BenchError(f"{len(outputs)} result lines for {cycles[0]} cycles")
    return outputs


def assert_same(rtl, expected):
    assert len(rtl) == len(expected)
    for cycle, (ours, theirs) in enumerate(zip(rtl, expected)):
        assert ours == theirs, f"cycle {cycle}: RTL {ours}, Python {theirs}"


# Python side of each bench

def prescaler_reference(rows):
    counter, out = PrescalerCounter(), []
    for row in rows:
        if not row["rst_n"]:
            counter.reset()
        else:
            for _ in range(row["pulses"]):
                counter.clock()
        out.append(counter.outputs())
    return out


def sync_reference(rows):
    sync = CountSync()
    return [sync.clock(count_gray=row["count_gray"], rst_n=row["rst_n"]) for row in rows]


def meter_reference(rows):
    meter = FreqCount()
    return [meter.clock(start=row["start"], count=row["count"], target=row["target"], rst_n=row["rst_n"])
            for row in rows]


def search_reference(rates, rows):
    """The search bench in Python: the same ring, every module clocked on the outputs before the edge."""
    counter, sync, meter, bands, lock = PrescalerCounter(), CountSync(), FreqCount(), BandSearch(), FreqLock()
    phase, out = 0, []
    for row in rows:
        rst_n = row["rst_n"]
        if not rst_n:
            counter.reset()
        else:
            total = phase + (rates[16 + lock.code] if row["select"] else rates[bands.code]) + row["dither"]
            phase = total & 0xFF
            for _ in range(total >> 8):
                counter.clock()

        synced, metered, banded, locked = sync.outputs(), meter.outputs(), bands.outputs(), lock.outputs()
        sync.clock(count_gray=counter.count_gray, rst_n=rst_n)
        meter.clock(start=banded["measure_start"] | locked["measure_start"], count=synced["count"],
                    target=row["target"], rst_n=rst_n)
        result = {"measure_done": metered["done"], "measure_faster": metered["faster"],
                  "measure_distance": metered["distance"]}
        bands.clock(start=row["band_start"], target=row["target"], rst_n=rst_n, **result)
        lock.clock(start=row["lock_start"], target=row["target"], rst_n=rst_n, **result)

        band_out, lock_out, meter_out = bands.outputs(), lock.outputs(), meter.outputs()
        out.append({
            "count_gray": counter.count_gray, "count": sync.count,
            "meter_busy": meter_out["busy"], "meter_done": meter_out["done"], "measured": meter_out["measured"],
            "faster": meter_out["faster"], "distance": meter_out["distance"],
            "band_measure": band_out["measure_start"], "band": band_out["band"], "band_busy": band_out["busy"],
            "band_done": band_out["done"],
            "lock_measure": lock_out["measure_start"], "u": lock_out["u"], "lock_busy": lock_out["busy"],
            "lock_done": lock_out["done"], "lock_distance": lock_out["distance"],
            "out_of_range": lock_out["out_of_range"],
        })
    return out


# seeded vectors

def prescaler_rows(seed, length=3000):
    generator = np.random.default_rng(seed)
    rows = [{"rst_n": 0, "pulses": 3}]
    for _ in range(length - 1):
        rows.append({"rst_n": int(generator.random() > 0.01), "pulses": int(generator.integers(0, 21))})
    return rows


def sync_rows(seed, length=1500):
    generator = np.random.default_rng(seed)
    rows = [{"rst_n": 0, "count_gray": 0xA}]
    for _ in range(length - 1):
        rows.append({"rst_n": int(generator.random() > 0.02), "count_gray": int(generator.integers(0, 16))})
    return rows


def meter_rows(seed, length=6000):
    generator = np.random.default_rng(seed)
    rows = [{"rst_n": 0, "start": 1, "target": 256, "count": 7}]
    count, target, next_start = 4000, 256, 3
    for cycle in range(1, length):
        start = int(cycle == next_start)
        if start:
            # most starts after the result, some cutting a measurement short
            next_start += int(generator.integers(69, 90) if generator.random() < 0.8 else generator.integers(1, 68))
        if generator.random() < 0.005:
            target = int(generator.choice(TARGETS)) if generator.random() < 0.7 else int(generator.integers(0, 512))
        if generator.random() < 0.01:
            count = int(generator.integers(0, 4096))
        else:
            count = (count + int(generator.integers(max(0, target // 64 - 2), target // 64 + 3))) & 0xFFF
        rows.append({"rst_n": int(generator.random() > 0.003), "start": start, "target": target, "count": count})
    return rows


def ring_rates(seed, monotonic=True):
    """Rates for 16 bands (falling) then 32 codes (rising), in 1/256 prescaler cycles a REF cycle."""
    generator = np.random.default_rng(seed)
    if not monotonic:
        return [int(rate) for rate in generator.integers(600, 1700, 48)]
    bands = 2.2 * 256 * np.cumprod(np.r_[1.0, generator.uniform(0.86, 0.96, 15)])
    codes = generator.uniform(0.6, 1.1) * 256 * np.cumprod(np.r_[1.0, generator.uniform(1.010, 1.022, 31)])
    return [int(round(rate * 4)) for rate in np.r_[bands, codes]]


def search_rows(seed, episodes=24):
    generator = np.random.default_rng(seed)
    row = {"rst_n": 0, "band_start": 0, "lock_start": 0, "select": 0, "target": 256, "dither": 0}
    rows = [dict(row), dict(row)]
    row["rst_n"] = 1
    for _ in range(episodes):
        row["select"] = int(generator.integers(0, 2))
        row["target"] = int(generator.choice(TARGETS)) if generator.random() < 0.8 else int(generator.integers(0, 512))
        both = generator.random() < 0.1
        for cycle in range(int(generator.integers(250, 460))):
            row["band_start"] = int(cycle == 0 and (row["select"] == 0 or both))
            row["lock_start"] = int(cycle == 0 and (row["select"] == 1 or both))
            row["rst_n"] = int(generator.random() > 0.0005)
            row["dither"] = int(generator.integers(0, 8))
            if generator.random() < 0.002:
                row["target"] = int(generator.integers(0, 512))
            rows.append(dict(row))
    return rows


# RTL against Python on seeded vectors

@pytest.mark.parametrize("seed", [4101, 4102])
def test_prescaler_counter_matches_python(benches, tmp_path, seed):
    rows = prescaler_rows(seed)
    rtl = simulate(benches["prescaler_counter"], tmp_path, "prescaler_counter", rows)
    assert_same(rtl, prescaler_reference(rows))

    # known answer: the Gray code of the pulses since the last reset, modulo 16
    total = 0
    for row, out in zip(rows, rtl):
        total = 0 if not row["rst_n"] else total + row["pulses"]
        assert out["count_gray"] == gray(total % 16)
    assert sum(row["pulses"] for row in rows) > 3 * 4096


@pytest.mark.parametrize("seed", [4201, 4202])
def test_count_sync_matches_python(benches, tmp_path, seed):
    rows = sync_rows(seed)
    assert_same(simulate(benches["count_sync"], tmp_path, "count_sync", rows), sync_reference(rows))


@pytest.mark.parametrize("seed", [4301, 4302])
def test_freq_count_matches_python(benches, tmp_path, seed):
    rows = meter_rows(seed)
    rtl = simulate(benches["freq_count"], tmp_path, "freq_count", rows)
    assert_same(rtl, meter_reference(rows))
    results = [out for out in rtl if out["done"]]
    assert len(results) > 40
    assert {out["faster"] for out in results} == {0, 1}


@pytest.mark.parametrize("seed, monotonic", [(4401, True), (4402, False)])
def test_searches_match_python(benches, tmp_path, seed, monotonic):
    rows, rates = search_rows(seed), ring_rates(seed, monotonic)
    rtl = simulate(benches["search"], tmp_path, "search", rows, rates=rates)
    assert_same(rtl, search_reference(rates, rows))
    assert sum(out["band_done"] for out in rtl) >= 4 and sum(out["lock_done"] for out in rtl) >= 4
    assert any(before["count"] > after["count"] for before, after in zip(rtl, rtl[1:]))


def test_reset_clears_every_output(benches, tmp_path):
    rows = search_rows(4501, episodes=2)
    rtl = simulate(benches["search"], tmp_path, "search", rows, rates=ring_rates(4501))
    assert rtl[0] == {**{name: 0 for name in OUTPUTS["search"]}, "band": 8, "u": 16}


# failures the comparison must not pass

def test_bench_refuses_garbled_or_missing_vectors(benches, tmp_path):
    rows = meter_rows(4601, 50)
    good = vector_text("freq_count", rows)
    for text in ("", good.replace("100", "1g0", 1), good + "1 0 100\n", good + "1 0 100 5 7\n",
                 good.replace("\n", "\n\n", 1), good.replace(" 1 ", " x ", 1)):
        assert text != good
        with pytest.raises(BenchError):
            simulate(benches["freq_count"], tmp_path, "freq_count", rows, text=text)
    (tmp_path / "freq_count_vectors.txt").unlink()
    with pytest.raises(BenchError):
        simulate(benches["freq_count"], tmp_path, "freq_count")


def test_bench_refuses_a_garbled_or_short_rate_file(benches, tmp_path):
    rows = search_rows(4602, episodes=1)
    rates = ring_rates(4602)
    for text in (rate_text(rates[:47]), rate_text(rates).replace("\n", " q\n", 1), rate_text(rates) + "100\n",
                 rate_text(rates[:47] + [0x12345])):
        (tmp_path / "broken.txt").write_text(text)
        with pytest.raises(BenchError):
            simulate(benches["search"], tmp_path, "search", rows, rate_file=tmp_path / "broken.txt")
    with pytest.raises(BenchError):
        simulate(benches["search"], tmp_path, "search", rows, rate_file=tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["1 0\n", "1 0 2 0 3 4\n", "1 0 2 0 x\n", "1 0 2 0 3\nz z z z z\n"])
def test_result_reader_refuses_garbled_lines(text):
    with pytest.raises(BenchError):
        read_results("freq_count", text)


def mutant_search():
    """A tie of bands, a search restarted on a stale done and a code that reads exactly the target."""
    rows = directed_rows(1100, band_starts=(4, 143), lock_starts=(600,), lock_from=600)
    return rows, [4 * count for count in band_counts(262, 250) + exact_code_counts()]


MUTANTS = {
    "window one short": ("rtl/freq_count.sv", "SETTLE + WINDOW - 1", "SETTLE + WINDOW - 2", "freq_count"),
    "one synchroniser flop": ("rtl/count_sync.sv", "stable  <= capture;", "stable  <= count_gray;", "count_sync"),
    "band tie to upper": ("rtl/band_search.sv", "upper_distance_next < low_distance_next",
                          "upper_distance_next <= low_distance_next", "search"),
    "exact count as faster": ("rtl/freq_lock.sv", "!measure_faster || measure_distance == 12'd0", "!measure_faster",
                              "search"),
    "stale done taken": ("rtl/band_search.sv", "busy && !measure_start && measure_done", "busy && measure_done",
                         "search"),
}


@pytest.mark.parametrize("mutant", sorted(MUTANTS))
def test_comparison_catches(tmp_path, mutant):
    file, old, new, bench = MUTANTS[mutant]
    sources = []
    for name in SOURCES.values():
        text = (ROOT / name).read_text()
        if name == file:
            assert old in text
            text = text.replace(old, new)
        sources.append(tmp_path / Path(name).name)
        sources[-1].write_text(text)
    vvp = build(tmp_path, sources, bench)
    if bench == "search":
        rows, rates = mutant_search()
        rtl = simulate(vvp, tmp_path, bench, rows, rates=rates)
        expected = search_reference(rates, rows)
    else:
        rows = meter_rows(4701) if bench == "freq_count" else sync_rows(4701)
        rtl = simulate(vvp, tmp_path, bench, rows)
        expected = meter_reference(rows) if bench == "freq_count" else sync_reference(rows)
    assert rtl != expected


def test_mutant_vectors_pass_on_the_real_rtl(benches, tmp_path):
    rows, rates = mutant_search()
    assert_same(simulate(benches["search"], tmp_path, "search", rows, rates=rates), search_reference(rates, rows))


# directed cases of the count

def test_gray_round_trip():
    codes = [gray(value) for value in range(4096)]
    assert [ungray(code) for code in codes] == list(range(4096))
    assert len(set(codes)) == 4096
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:] + codes[:1]))
    assert gray(0b1011) == 0b1110 and ungray(0b1110) == 0b1011
    for bad in (-1, 4096):
        with pytest.raises(ValueError):
            gray(bad)


def test_synchroniser_round_trip_and_latency(benches, tmp_path):
    rows = [{"rst_n": 0, "count_gray": 0}] + [{"rst_n": 1, "count_gray": prescaler_gray(value)} for value in range(4096)]
    rows += [{"rst_n": 1, "count_gray": 0}] * 3
    rtl = simulate(benches["count_sync"], tmp_path, "count_sync", rows)
    # the value driven before edge k is on count after edge k + 2
    assert [out["count"] for out in rtl[3:4099]] == list(range(4096))
    assert_same(rtl, sync_reference(rows))


@pytest.mark.parametrize("step", [0, 1, 12, 13, 15])
def test_synchroniser_extends_the_count_across_its_wraps(benches, tmp_path, step):
    # up to 4085 in steps of 15, then `step` a cycle across the 16-cycle and 4096-cycle wraps
    counts = list(range(0, 4085, 15)) + [(4085 + step * k) % 4096 for k in range(40)]
    rows = [{"rst_n": 0, "count_gray": 0}] + [{"rst_n": 1, "count_gray": prescaler_gray(count)} for count in counts]
    rtl = simulate(benches["count_sync"], tmp_path, "count_sync", rows)
    assert [out["count"] for out in rtl[3:]] == counts[:-2]
    assert_same(rtl, sync_reference(rows))


def test_synchroniser_loses_a_step_of_16(benches, tmp_path):
    counts = [0, 5, 21, 30]
    rows = [{"rst_n": 0, "count_gray": 0}] + [{"rst_n": 1, "count_gray": prescaler_gray(count)} for count in counts]
    rows += [{"rst_n": 1, "count_gray": prescaler_gray(30)}] * 2
    rtl = simulate(benches["count_sync"], tmp_path, "count_sync", rows)
    assert [out["count"] for out in rtl[3:]] == [0, 5, 5, 14]


def window_rows(start_row, length, counts, target):
    return [{"rst_n": int(k > 0), "start": int(k == start_row), "target": target, "count": counts[k]}
            for k in range(length)]


def measure(benches, folder, rows):
    rtl = simulate(benches["freq_count"], folder, "freq_count", rows)
    assert_same(rtl, meter_reference(rows))
    return rtl


def test_count_wraps_inside_the_window(benches, tmp_path):
    counts = [(4000 + 5 * k) % 4096 for k in range(90)]
    rows = window_rows(5, 90, counts, 320)
    rtl = measure(benches, tmp_path, rows)
    first, second = counts[5 + 4], counts[5 + 68]
    assert first > second
    done = [k for k, out in enumerate(rtl) if out["done"]]
    assert done == [5 + 68]
    assert rtl[73] == {"busy": 0, "done": 1, "measured": 320, "faster": 1, "distance": 0}
    assert all(out["busy"] for out in rtl[5:73]) and not rtl[4]["busy"]


@pytest.mark.parametrize("target, faster, distance", [(319, 1, 1), (321, 0, 1), (100, 1, 220), (511, 0, 191)])
def test_count_compares_with_the_target(benches, tmp_path, target, faster, distance):
    counts = [(4000 + 5 * k) % 4096 for k in range(80)]
    rtl = measure(benches, tmp_path, window_rows(5, 80, counts, target))
    assert rtl[73] == {"busy": 0, "done": 1, "measured": 320, "faster": faster, "distance": distance}


@pytest.mark.parametrize("step_row, measured", [(5, 0), (6, 100), (69, 100), (70, 0)])
def test_window_edges(benches, tmp_path, step_row, measured):
    # start at edge 1 takes its readings at edges 5 and 69
    counts = [1000 + (100 if k >= step_row else 0) for k in range(80)]
    rtl = measure(benches, tmp_path, window_rows(1, 80, counts, 50))
    assert rtl[69]["done"] == 1 and rtl[69]["measured"] == measured


def test_start_restarts_a_measurement(benches, tmp_path):
    counts = [(7 * k) % 4096 for k in range(140)]
    rows = window_rows(2, 140, counts, 448)
    rows[30]["start"] = 1
    rtl = measure(benches, tmp_path, rows)
    assert [k for k, out in enumerate(rtl) if out["done"]] == [30 + 68]
    assert rtl[98]["measured"] == 448 and rtl[98]["faster"] == 1


# directed searches through the whole path, on a ring with exact counts

def band_counts(band5, band6):
    return [420, 390, 360, 330, 300, band5, band6, 220, 200, 185, 170, 155, 140, 125, 110, 100]


def exact_code_counts():
    return [192 + 4 * u for u in range(32)]


def directed_rows(length, band_starts=(), lock_starts=(), lock_from=None, target=256):
    """Noiseless search vectors, the ring following the codes from row lock_from on."""
    return [{"rst_n": int(k >= 2), "band_start": int(k in band_starts), "lock_start": int(k in lock_starts),
             "select": int(lock_from is not None and k >= lock_from), "target": target, "dither": 0}
            for k in range(length)]


def search_run(benches, folder, band_table, code_table, select, target, length=450):
    """RTL trace of one search started at row 4, checked against Python, with its summary."""
    rates = [4 * count for count in band_table + code_table]
    if select:
        rows = directed_rows(length, lock_starts=(4,), lock_from=0, target=target)
    else:
        rows = directed_rows(length, band_starts=(4,), target=target)
    rtl = simulate(benches["search"], folder, "search", rows, rates=rates)
    assert_same(rtl, search_reference(rates, rows))

    measure_name, code_name, done_name = ("lock_measure", "u", "lock_done") if select else ("band_measure", "band", "band_done")
    trials = [out[code_name] for out in rtl if out[measure_name]]
    finished = [k for k, out in enumerate(rtl) if out[done_name]]
    assert len(finished) == 1
    table = code_table if select else band_table
    # every window reads the code under trial, not the one before it
    readings = [out["measured"] for out in rtl if out["meter_done"]]
    assert readings == [table[code] for code in trials]
    end = rtl[finished[0]]
    return {"trials": trials, "chosen": end[code_name], "cycles": finished[0] - 4,
            "distance": end["lock_distance"], "out_of_range": end["out_of_range"]}


@pytest.mark.parametrize("band5, band6, chosen", [
    (262, 240, 5),   # faster band nearer
    (270, 250, 6),   # slower band nearer
    (262, 250, 5),   # a tie keeps the faster
])
def test_band_search_takes_the_nearer_band(benches, tmp_path, band5, band6, chosen):
    run = search_run(benches, tmp_path, band_counts(band5, band6), exact_code_counts(), 0, 256)
    assert run["trials"] == [8, 4, 6, 5]
    assert run["chosen"] == chosen
    assert run["cycles"] == 4 * TRIAL == 280


def test_band_search_all_fast_ends_on_band_15(benches, tmp_path):
    run = search_run(benches, tmp_path, [600 - 15 * b for b in range(16)], exact_code_counts(), 0, 256)
    assert run["trials"] == [8, 12, 14, 15] and run["chosen"] == 15 and run["cycles"] == 280


@pytest.mark.parametrize("band0, band1, chosen", [(240, 230, 0), (300, 250, 1), (258, 240, 0)])
def test_band_search_measures_band_0(benches, tmp_path, band0, band1, chosen):
    table = [band0, band1] + [220 - 8 * b for b in range(14)]
    run = search_run(benches, tmp_path, table, exact_code_counts(), 0, 256)
    assert run["trials"] == [8, 4, 2, 1, 0] and run["chosen"] == chosen
    assert run["cycles"] == 5 * TRIAL == 350


@pytest.mark.parametrize("offset, chosen, distance", [(190, 13, 1), (188, 14, 2)])
def test_freq_lock_takes_the_nearer_code(benches, tmp_path, offset, chosen, distance):
    # codes 13 and 14 bracket 256: 255 and 260, or 253 and 258
    codes = [offset + 5 * u for u in range(32)]
    run = search_run(benches, tmp_path, band_counts(262, 240), codes, 1, 256)
    assert run["trials"] == [16, 8, 12, 14, 13]
    assert (run["chosen"], run["distance"], run["out_of_range"]) == (chosen, distance, 0)
    assert run["cycles"] == 5 * TRIAL == 350


def test_freq_lock_keeps_an_exact_code_as_low(benches, tmp_path):
    run = search_run(benches, tmp_path, band_counts(262, 240), exact_code_counts(), 1, 256)
    assert run["trials"] == [16, 24, 20, 18, 17] and run["chosen"] == 16 and run["distance"] == 0


@pytest.mark.parametrize("top, out_of_range", [(248, 0), (247, 1), (200, 1)])
def test_freq_lock_slow_ring_ends_on_31(benches, tmp_path, top, out_of_range):
    # out of range above target/32 = 8 counts
    codes = [top - 2 * (31 - u) for u in range(32)]
    run = search_run(benches, tmp_path, band_counts(262, 240), codes, 1, 256)
    assert run["trials"] == [16, 24, 28, 30, 31] and run["chosen"] == 31
    assert (run["distance"], run["out_of_range"]) == (256 - top, out_of_range)
    assert run["cycles"] == 350


@pytest.mark.parametrize("bottom, out_of_range", [(264, 0), (265, 1), (300, 1)])
def test_freq_lock_fast_ring_ends_on_0(benches, tmp_path, bottom, out_of_range):
    codes = [bottom + 2 * u for u in range(32)]
    run = search_run(benches, tmp_path, band_counts(262, 240), codes, 1, 256)
    assert run["trials"] == [16, 8, 4, 2, 1, 0] and run["chosen"] == 0
    assert (run["distance"], run["out_of_range"]) == (bottom - 256, out_of_range)
    assert run["cycles"] == 6 * TRIAL == 420


@pytest.mark.parametrize("restart", [142, 143])
def test_a_new_start_restarts_the_search(benches, tmp_path, restart):
    # the second trial's done comes at row 143, stale for a search restarted there
    rates = [4 * count for count in band_counts(262, 240) + exact_code_counts()]
    rows = directed_rows(restart + 300, band_starts=(4, restart))
    rtl = simulate(benches["search"], tmp_path, "search", rows, rates=rates)
    assert_same(rtl, search_reference(rates, rows))
    assert [k for k, out in enumerate(rtl) if out["meter_done"]][:2] == [73, 143 if restart == 143 else restart + 69]
    finished = [k for k, out in enumerate(rtl) if out["band_done"]]
    assert finished == [restart + 280] and rtl[finished[0]]["band"] == 5
    assert [out["band"] for out in rtl[restart:] if out["band_measure"]] == [8, 4, 6, 5]


# synthesis

@pytest.mark.parametrize("module", sorted(SOURCES))
def test_synthesis_has_no_latch(module):
    script = (f"read_slang {SOURCES[module]}; synth -top {module}; check -assert; "
              "select -assert-none t:$_DLATCH* t:$dlatch t:$adlatch t:$_SR_* t:$sr t:$_ALDFF* t:$aldff; stat")
    done = subprocess.run([tool("yosys"), "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    statistics = done.stdout.rsplit("Printing statistics", 1)[-1]
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_S?DFFE?_\w+$", statistics, re.M))
    assert flops == FLOPS[module]
