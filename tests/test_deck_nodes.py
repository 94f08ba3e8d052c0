import importlib.util
import itertools
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from aaric import blocks, cosim, dco, jitter, loop, model

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "deck_nodes" / "netlist.spice"
HEADER = "/signoff/header.spice"

# ngspice 45 braces a parameter's name from the 100th node of a subcircuit
# call on, which makes that node a separate, floating node (Tool notes for
# AARIC, ngspice).
LAST_PLAIN_NODE = 99

# The .param lines of signoff 1.6c's header, read from run.sp of the ring bench
# under build/signoff/dco_core/spec/ring/ at each corner on 2026-12-26.
HEADER_PARAMETERS = ({"vdd", "mc_mm_switch", "mc_pr_switch", "corner_factor", "process_mc_factor",
                      "mismatch_factor"}
                     | {f"signoff_spare{k}" for k in range(100)})


class Garbled(ValueError):
    pass


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# DECK READING

def words(line):
    """Whitespace-separated words, with name = value joined and braces and quotes kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    found, current, depth, quoted = [], "", 0, False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if depth or quoted:
        raise Garbled(f"unbalanced braces or quotes in: {line[:60]}")
    return found + ([current] if current else [])


def statements(text, title):
    """(line number, text) of each statement outside control blocks, with its continuation lines joined."""
    lines = text.splitlines()
    first = 1 if title else 0
    joined, control = [], False
    for number, line in enumerate(lines[first:], first + 1):
        line = re.sub(r";.*$|\s\$\s.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if control:
            control = not lowered.startswith(".endc")
            if not control:
                joined.append(None)
            continue
        if lowered.startswith(".control"):
            control = True
            joined.append(None)
        elif line.startswith("+"):
            if not joined or joined[-1] is None:
                raise Garbled(f"line {number}: a continuation with no statement before it")
            joined[-1][1].append(line[1:])
        else:
            joined.append((number, [line]))
    return [(number, " ".join(parts)) for number, parts in filter(None, joined)]


def calls(text, title):
    """(line number, instance, nodes, subcircuit) of every subcircuit call."""
    found = []
    for number, statement in statements(text, title):
        if statement[0] not in "xX":
            continue
        names = [word for word in words(statement) if "=" not in word and word.lower() != "params:"]
        if len(names) < 3:
            raise Garbled(f"line {number}: {names[0]} has no node or no subcircuit")
        found.append((number, names[0], names[1:-1], names[-1].lower()))
    return found


def parameters(text, title):
    return {word.split("=")[0].lower() for _, statement in statements(text, title)
            if statement.lower().startswith(".param") for word in words(statement)[1:] if "=" in word}


def included_parameters(text, folder, title, seen=None):
    """Parameters of the project's files that the deck includes, and of theirs."""
    seen = set() if seen is None else seen
    found = set()
    for _, statement in statements(text, title):
        if not statement.lower().startswith(".include"):
            continue
        target = statement.split(None, 1)[1].strip().strip("'\"").replace("$ROOT", str(ROOT))
        path = (Path(folder) / target).resolve()
        if path in seen or not path.is_file() or not path.is_relative_to(ROOT):
            continue
        seen.add(path)
        included = path.read_text()
        found |= parameters(included, False) | included_parameters(included, path.parent, False, seen)
    return found


def corner_parameters():
    """Every corner's own .params and every row's conditions, which reach a deck as .params too."""
    names = set()
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        config = tomllib.loads(path.read_text())
        for corner in config.get("corner", []):
            names |= {name.lower() for name in corner.get("params", {})}
        for row in config.get("spec", []):
            names |= {name.lower() for name in row.get("at", {})}
    return names


def misnamed(text, title=True, folder=ROOT, given=()):
    """(line, instance, place, node) of each node past the 99th of a call that is named like a parameter."""
    names = ({name.lower() for name in given} | parameters(text, title)
             | included_parameters(text, folder, title))
    return [(number, instance, place, node)
            for number, instance, nodes, _ in calls(text, title)
            for place, node in enumerate(nodes, 1)
            if place > LAST_PLAIN_NODE and node.lower() in names]


def check(name, text, title=True, folder=ROOT):
    found = misnamed(text, title, folder, HEADER_PARAMETERS | corner_parameters())
    assert not found, "; ".join(f"{name}, line {number}: node {place} of {instance} is {node}, a parameter's name"
                                for number, instance, place, node in found)


# KNOWN ANSWERS

def long_call(count=120, place=None, node="vdd", wrap=10):
    nodes = [f"n{k}" for k in range(1, count + 1)]
    if place:
        nodes[place - 1] = node
    lines = ["x1 " + " ".join(nodes[:wrap])]
    lines += ["+ " + " ".join(nodes[k:k + wrap]) for k in range(wrap, count, wrap)]
    return "\n".join(lines) + " wide\n"


def deck(*body):
    return "known answer\n" + "".join(body) + ".end\n"


def test_parameter_as_the_100th_node_is_found():
    assert misnamed(deck(long_call(place=100)), given={"vdd"}) == [(2, "x1", 100, "vdd")]


def test_parameter_as_the_99th_node_passes():
    assert misnamed(deck(long_call(place=99)), given={"vdd"}) == []


def test_nodes_beyond_the_100th_are_found_in_any_case():
    found = misnamed(deck(long_call(place=117, node="VDD")), given={"vdd"})
    assert [(place, node) for _, _, place, node in found] == [(117, "VDD")]


def test_continuation_lines_count():
    one_line = long_call(place=100, wrap=200)
    wrapped = long_call(place=100, wrap=7)
    assert one_line.count("\n") == 1 and wrapped.count("\n") > 10
    for text in (one_line, wrapped):
        assert [place for _, _, place, _ in misnamed(deck(text), given={"vdd"})] == [100]


def test_the_deck_own_parameter_is_found():
    text = deck(".param stop_time = {12 / 790e6}\n", long_call(place=101, node="stop_time"))
    assert [(place, node) for _, _, place, node in misnamed(text)] == [(101, "stop_time")]


def test_parameters_and_keywords_of_the_call_are_not_nodes():
    text = deck(long_call(count=99).replace(" wide\n", " wide params: vdd = 1.8 w={a + b} l='c * 2'\n"))
    assert calls(text, True)[0][2][-1] == "n99"
    assert misnamed(text, given={"vdd"}) == []


def test_control_block_and_title_are_not_read():
    control = ".control\n" + long_call(place=100) + ".endc\n"
    assert misnamed(deck(control), given={"vdd"}) == []
    assert calls(long_call(place=100, wrap=200) + ".end\n", True) == []


def test_continuation_with_no_call_before_it_fails():
    with pytest.raises(Garbled, match="line 2"):
        misnamed(deck("+ n1 n2 vdd wide\n"))
    with pytest.raises(Garbled):
        misnamed(deck(".control\nrun\n.endc\n+ n1 n2 wide\n"))


def test_call_with_no_subcircuit_fails():
    with pytest.raises(Garbled, match="x9"):
        misnamed(deck("x9 n1\n"))


def test_ring_deck_with_its_enables_on_the_supply_fails():
    """The deck that ran at half speed: CEN85 to CEN254 are nodes 100 to 269."""
    text = (ROOT / "benches" / "ring.sp").read_text()
    on_supply = "\n".join(re.sub(r"\ben\b", "vdd", line) if line.startswith(("xdut", "+")) else line
                          for line in text.splitlines())
    found = misnamed(on_supply, given=HEADER_PARAMETERS)
    assert [place for _, _, place, _ in found] == list(range(100, 270))


def test_check_names_the_deck_and_the_place():
    with pytest.raises(AssertionError, match=r"ring_copy\.sp, line 2: node 100 of x1 is mismatch_factor"):
        check("ring_copy.sp", deck(long_call(place=100, node="mismatch_factor")))


def test_header_and_conditions_are_read():
    assert {"vdd", "corner_factor", "signoff_spare99"} <= HEADER_PARAMETERS
    assert "ndiv" in corner_parameters()


# DECKS KEPT

KEPT = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.spice"), *ROOT.glob("model/*.sp"),
               *ROOT.glob("model/*.spice"), *ROOT.glob("spice/*.sp"), *ROOT.glob("spice/*.spice")])


def test_kept_decks_are_found():
    names = {path.name for path in KEPT}
    assert {"ring.sp", "aaric_pll.spice", "dco_core.spice", "blocks.spice"} <= names


@pytest.mark.parametrize("path", KEPT, ids=lambda path: str(path.relative_to(ROOT)))
def test_kept_deck(path):
    check(str(path.relative_to(ROOT)), path.read_text(), title=path.suffix == ".sp", folder=path.parent)


def test_kept_long_calls_are_read():
    ring = (ROOT / "benches" / "ring.sp").read_text()
    pll = (ROOT / "spice" / "aaric_pll.spice").read_text()
    assert [len(nodes) for _, name, nodes, _ in calls(ring, True) if name == "xdut"] == [269]
    assert [len(nodes) for _, name, nodes, _ in calls(pll, False) if name == "xdco"] == [269]


# DECKS WRITTEN

def environment(folder, ndiv=15):
    return loop.Environment(HEADER, str(NETLIST), Path(folder), 1.8, 27.0, "tt", ndiv)


def loop_decks(folder):
    env = environment(folder)
    oscillator = SimpleNamespace(tmax=4e-9, beta=0.01, beta_fine=0.0025, kdp=0.4e9)
    stand_ins = SimpleNamespace(pfd="tup=1e-10", flop="skew=1e-12", pump="iup0=1e-5")
    logic = cosim.logic_deck("logic.vvp", dco.COARSE_CELLS, clock_to_output=loop.LOGIC_DELAY).splitlines()
    bodies = {}
    for pump, divider_model in itertools.product((False, True), repeat=2):
        pll, prefix = loop._pll(env.vdd, pump, 7, env.ndiv, divider_model)
        bodies[f"pll_pump{int(pump)}_model{int(divider_model)}"] = loop._sources(env, loop.REF_EDGE) + logic + pll
    model_lines = loop._sources(env, loop.REF_EDGE) + logic + loop._oscillator_model(oscillator, env.ndiv, 0.0, 1e-10)
    bodies["settle"] = model_lines + loop._detector()
    bodies["settle_models"] = model_lines + loop._detector(tuple(loop.MODELS))
    bodies["cold_start"] = model_lines + model.detector(stand_ins, "bias_en")
    for name, body in bodies.items():
        deck = loop.write_deck(Path(folder) / f"{name}.sp", env, body, 1e-7, 1e-10, ["v(div)"], vcd="trace.vcd",
                               osdi="dco.osdi", stop_when="v(lock) > 1.4")
        yield deck.name, deck.read_text(), True
    for high in (False, True):
        yield f"pfd_idle_{int(high)}.sp", loop.pfd_idle_deck(env, high), True


def dco_decks(folder):
    codes = [dco.Code(0), dco.Code(255, 10), dco.Code(110, 4, 0.1)]
    segments = dco.schedule(codes, lambda code: 500e6 + 2e6 * code.coarse)
    deck = dco.write_deck(Path(folder) / "sweep.sp", HEADER, str(NETLIST), 1.8, segments)
    yield deck.name, deck.read_text(), True


def jitter_decks(folder):
    times, charges = jitter.kick_schedule(4e-9)
    ring = jitter.write_ring_deck(Path(folder) / "ring.sp", HEADER, str(NETLIST), 1.8, 4e-9, 1e-7, times, charges)
    yield ring.name, ring.read_text(), True
    stage = Path(folder) / "stage.sp"
    jitter.write_stage_deck(stage, HEADER, str(NETLIST), 1.8, [0.2, 1.6], [1.6, 0.2])
    yield stage.name, stage.read_text(), True
    vp = Path(folder) / "vp.sp"
    assert len(jitter.write_vp_deck(vp, HEADER, str(NETLIST), 1.8)) == 2
    yield vp.name, vp.read_text(), True


def block_decks(folder):
    yield "pump.sp", blocks.pump_deck(HEADER, str(NETLIST), 1.8)[0], True
    yield "pump_models.sp", blocks.pump_deck(HEADER, str(NETLIST), 1.8, models=[("tup=1e-10", "iup0=1e-5")])[0], True
    yield "flop.sp", blocks.flop_deck(HEADER, str(NETLIST), 1.8, [-1e-11, 1e-11])[0], True
    for ndiv in (10, 15):
        yield f"divider_{ndiv}.sp", blocks.divider_deck(HEADER, str(NETLIST), 1.8, ndiv)[0], True


def bench_decks(folder):
    folder = Path(folder)
    signoff = {"SIGNOFF_HEADER": HEADER, "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_DIR": str(folder),
               "SIGNOFF_VDD": "1.8"}
    buffer = load_bench("buffer")
    deck = buffer.write_deck(folder / "buffer.sp", HEADER, str(NETLIST), 1.8, (110, 4))
    yield deck.name, deck.read_text(), True
    sizing = load_bench("dco")
    deck = sizing.main_chain_deck(folder, HEADER, str(NETLIST), 1.8)
    yield deck.name, deck.read_text(), True
    yield "main_chain.spice", (folder / "main_chain.spice").read_text(), False
    yield "dco_core_bare.spice", sizing.bare_core(folder).read_text(), False
    offset = load_bench("offset")
    yield "offset.sp", offset.deck_text(15, [0.0, 1e-11, -1e-11], signoff, folder / "offset.txt"), True
    checks = load_bench("models_check")
    settings = {"pfd_model": "tup=1e-10", "pump_model": "iup0=1e-5", "bbpd_model": "skew=1e-12"}
    yield "models_check.sp", checks.deck_text(8, signoff, settings, folder / "trim8.txt"), True


WRITERS = [loop_decks, dco_decks, jitter_decks, block_decks, bench_decks]


@pytest.mark.parametrize("writer", WRITERS, ids=lambda writer: writer.__name__)
def test_written_decks(writer, tmp_path):
    written = list(writer(tmp_path))
    assert written
    for name, text, title in written:
        check(f"{writer.__name__}: {name}", text, title, tmp_path)


def ports(path, subcircuit):
    for _, statement in statements(path.read_text(), False):
        names = statement.split()
        if names[0].lower() == ".subckt" and names[1].lower() == subcircuit:
            return len([name for name in names[2:] if "=" not in name])
    raise LookupError(f"{path.name} has no subcircuit {subcircuit}")


def test_written_long_calls_are_read(tmp_path):
    """Every long call written is reached, read whole, and none is missed."""
    long_calls = {}
    for writer in WRITERS:
        for name, text, title in writer(tmp_path):
            for _, instance, nodes, subcircuit in calls(text, title):
                if len(nodes) > LAST_PLAIN_NODE:
                    long_calls.setdefault(name, []).append((instance, subcircuit, len(nodes)))
    core = ("xdco", "dco_core", ports(ROOT / "spice" / "dco_core.spice", "dco_core"))
    pll = ("xpll", "aaric_pll", ports(ROOT / "spice" / "aaric_pll.spice", "aaric_pll"))
    assert core[2] == 269 and pll[2] == 284
    assert long_calls == {
        "pll_pump0_model0.sp": [pll],
        "pll_pump1_model0.sp": [pll],
        "pll_pump0_model1.sp": [core],
        "pll_pump1_model1.sp": [core],
        "sweep.sp": [core],
        "ring.sp": [core],
        "buffer.sp": [core],
    }
