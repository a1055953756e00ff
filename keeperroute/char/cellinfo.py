"""What characterisation needs to know about a cell, read from ``cells/<cell>.toml``.

The annotation's ``function`` is Verilog-like: ``Y = !A``, ``X = A & B``, ``Q = D @ posedge
CLK`` (several outputs separated by ``;``; anything after ``//`` is a comment). Operators:
``!``/``~`` (not), ``&``, ``^``, ``|`` (Verilog precedence), parentheses, ``0``/``1``.

A level-sensitive latch is written ``X = EN ? D : X`` (transparent while EN = 1, X = D;
holding while EN = 0) or ``X = !EN ? D : X`` (transparent while EN = 0).  EN must be an
input pin of ``pins.inputs``; it becomes the output's ``enable`` and leaves ``inputs`` (the
data inputs), as a flip-flop's clock does.
"""
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = ROOT / "cells"


def library_cells(cells_dir: Path = CELLS_DIR) -> list[str]:
    """The cells of ``cells/LIBRARY``, in its order."""
    out = []
    for line in (cells_dir / "LIBRARY").read_text().splitlines():
        s = line.split("#", 1)[0].strip()
        if s:
            out.append(s)
    return out


# ----------------------------------------------------------------------------- expressions
_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class Expr:
    """A boolean expression tree: ('var', name) | ('const', v) | ('not', e) | (op, a, b)."""

    def __init__(self, node: tuple):
        self.node = node

    # evaluation -------------------------------------------------------------
    def eval(self, env: dict[str, int]) -> int:
        def ev(n):
            k = n[0]
            if k == "var":
                return int(env[n[1]]) & 1
            if k == "const":
                return n[1]
            if k == "not":
                return 1 - ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return {"&": a & b, "|": a | b, "^": a ^ b}[k]
        return ev(self.node)

    def vars(self) -> list[str]:
        out: list[str] = []

        def walk(n):
            if n[0] == "var":
                if n[1] not in out:
                    out.append(n[1])
            elif n[0] == "not":
                walk(n[1])
            elif n[0] != "const":
                walk(n[1])
                walk(n[2])
        walk(self.node)
        return out

    # printing ---------------------------------------------------------------
    def fmt(self, style: str, rename: dict[str, str] | None = None) -> str:
        """``style`` 'liberty' (!, &, |, ^) or 'verilog' (~, &, |, ^)."""
        rename = rename or {}
        neg = "!" if style == "liberty" else "~"

        def f(n, top=False):
            k = n[0]
            if k == "var":
                return rename.get(n[1], n[1])
            if k == "const":
                return str(n[1]) if style == "liberty" else f"1'b{n[1]}"
            if k == "not":
                return neg + f(n[1])
            s = f"{f(n[1])} {k} {f(n[2])}" if style == "verilog" else f"{f(n[1])}{k}{f(n[2])}"
            return s if top else f"({s})"
        return f(self.node, True)


def parse_expr(text: str) -> Expr:
    """Parse a Verilog-like boolean expression."""
    toks: list[tuple[str, str]] = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            toks.append(("id", m.group(1)))
        elif m.group(2):
            toks.append(("num", m.group(2)))
        elif m.group(3).strip():
            toks.append(("op", m.group(3)))
    i = 0

    def peek():
        return toks[i] if i < len(toks) else ("end", "")

    def take():
        nonlocal i
        t = peek()
        i += 1
        return t

    def binary(ops, sub):
        def p():
            a = sub()
            while peek() == ("op", ops):
                take()
                a = (ops, a, sub())
            return a
        return p

    def unary():
        t = take()
        if t == ("op", "!") or t == ("op", "~"):
            return ("not", unary())
        if t == ("op", "("):
            e = p_or()
            if take() != ("op", ")"):
                raise ValueError(f"missing ')' in {text!r}")
            return e
        if t[0] == "id":
            return ("var", t[1])
        if t[0] == "num":
            return ("const", int(t[1]))
        raise ValueError(f"unexpected {t[1]!r} in {text!r}")

    p_and = binary("&", unary)
    p_xor = binary("^", p_and)
    p_or = binary("|", p_xor)
    node = p_or()
    if peek()[0] != "end":
        raise ValueError(f"trailing {peek()[1]!r} in {text!r}")
    return Expr(node)


# ----------------------------------------------------------------------------- cells
@dataclass
class Output:
    """One output pin: its function of the inputs (combinational) or next state (sequential)."""

    pin: str
    expr: Expr
    edge: str | None = None        # 'posedge' / 'negedge' for a flip-flop output
    clock: str | None = None
    enable: str | None = None      # a latch output: its enable pin
    enable_high: bool = True       # transparent while the enable is 1 (else while 0)


@dataclass
class CellInfo:
    """Pins, function and supplies of one cell, from its annotation."""

    name: str
    inputs: list[str]              # data inputs (the clock excluded)
    outputs: list[Output]
    clock: str | None
    supplies: dict[str, str]       # supply pin -> 'power' | 'ground'
    wells: dict[str, str]          # supply pin -> its well/body pin (VPWR -> VPB, VGND -> VNB)
    pin_domain: dict[str, str] = field(default_factory=dict)  # signal pin -> power pin
    function_text: str = ""
    isolation: dict[str, str] | None = None   # {enable, active ('low'|'high'), clamp} or None
    enable: str | None = None      # a latch's enable pin (not in ``inputs``)

    @property
    def isolation_note(self) -> str:
        """The isolation enable's polarity in words ('' for a cell that does not isolate)."""
        if not self.isolation:
            return ""
        i = self.isolation
        on = "0" if i["active"] == "low" else "1"
        held = "its last value" if i["clamp"] == "hold" else i["clamp"]
        return (f"isolation enable {i['enable']} active {i['active']}: "
                f"{'/'.join(o.pin for o in self.outputs)} held at {held} while "
                f"{i['enable']} = {on}")

    @property
    def level_shifter(self) -> bool:
        """A data input on another power supply than the outputs'."""
        outs = {self.related_power(o.pin) for o in self.outputs}
        return any(self.related_power(p) not in outs for p in self.inputs)

    @property
    def sequential(self) -> bool:
        """An edge-triggered cell (flip-flop); a latch is not (see ``latch``)."""
        return any(o.edge for o in self.outputs)

    @property
    def latch(self) -> bool:
        """A level-sensitive latch (an output with an ``enable``)."""
        return any(o.enable for o in self.outputs)

    @property
    def enable_on(self) -> int:
        """Level of a latch's enable at which it is transparent."""
        return 1 if all(o.enable_high for o in self.outputs if o.enable) else 0

    @property
    def drive(self) -> int:
        try:
            return int(self.name.rsplit("_", 1)[1])
        except ValueError:
            return 1

    @property
    def base(self) -> str:
        """Function part of the name: kr_hd__ipdco_2 -> ipdco."""
        return self.name.split("__", 1)[1].rsplit("_", 1)[0]

    @property
    def all_inputs(self) -> list[str]:
        return self.inputs + ([self.clock] if self.clock else []) \
            + ([self.enable] if self.enable else [])

    @property
    def power_pins(self) -> list[str]:
        return [p for p, k in self.supplies.items() if k == "power"]

    @property
    def ground_pins(self) -> list[str]:
        return [p for p, k in self.supplies.items() if k == "ground"]

    @property
    def primary_power(self) -> str:
        return "VPWR" if "VPWR" in self.supplies else self.power_pins[0]

    @property
    def primary_ground(self) -> str:
        return "VGND" if "VGND" in self.supplies else self.ground_pins[0]

    def related_power(self, pin: str) -> str:
        return self.pin_domain.get(pin, self.primary_power)

    def comb_value(self, out: Output, env: dict[str, int]) -> int:
        return out.expr.eval(env)

    def input_states(self) -> list[dict[str, int]]:
        """Every combination of the data inputs and the clock (first pin is the MSB)."""
        pins = self.all_inputs
        return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]

    def sensitising(self, out: Output, pin: str) -> list[tuple[dict[str, int], str]]:
        """Side-input assignments under which ``pin`` controls ``out``: (env without pin,
        'positive'|'negative')."""
        others = [p for p in self.inputs if p != pin]
        res = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, bits))
            lo = out.expr.eval({**env, pin: 0})
            hi = out.expr.eval({**env, pin: 1})
            if lo != hi:
                res.append((env, "positive" if hi > lo else "negative"))
        return res

    def unateness(self, out: Output, pin: str) -> str:
        kinds = {k for _, k in self.sensitising(out, pin)}
        if kinds == {"positive"}:
            return "positive_unate"
        if kinds == {"negative"}:
            return "negative_unate"
        return "non_unate"


def read_cell(name: str, cells_dir: Path = CELLS_DIR) -> CellInfo:
    """Read ``cells/<name>.toml`` into a CellInfo; raise ValueError on what it cannot use."""
    path = cells_dir / f"{name}.toml"
    data = tomllib.loads(path.read_text())
    cell = data.get("cell", {})
    if cell.get("name") != name:
        raise ValueError(f"{path}: cell name {cell.get('name')!r} != {name!r}")
    pins = data.get("pins", {})
    clock = pins.get("clock")
    inputs = [p for p in pins.get("inputs", []) if p != clock]
    outs_declared = list(pins.get("outputs", []))
    text = cell.get("function", "").split("//", 1)[0].strip()
    outputs: list[Output] = []
    enable = None
    for part in [s.strip() for s in text.split(";") if s.strip()]:
        if "=" not in part:
            raise ValueError(f"{path}: function {part!r} has no '='")
        lhs, rhs = (s.strip() for s in part.split("=", 1))
        m = re.match(r"^([!~]?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*\?(.*):\s*([A-Za-z_][A-Za-z0-9_]*)\s*$",
                     rhs)
        if m:
            # a latch: X = EN ? D : X
            if m.group(4) != lhs:
                raise ValueError(f"{path}: latch {part!r} must hold its own output "
                                 f"({lhs} = EN ? D : {lhs})")
            en = m.group(2)
            if en not in inputs or (enable is not None and en != enable) or clock:
                raise ValueError(f"{path}: latch enable {en} must be an input pin (one enable, "
                                 f"no clock)")
            enable = en
            expr = parse_expr(m.group(3))
            for v in expr.vars():
                if v not in inputs or v == en:
                    raise ValueError(f"{path}: latch data uses {v}, not a data input")
            outputs.append(Output(lhs, expr, enable=en, enable_high=not m.group(1)))
            continue
        edge = clk = None
        m = re.match(r"^(.*)@\s*(posedge|negedge)\s+([A-Za-z_][A-Za-z0-9_]*)\s*$", rhs)
        if m:
            rhs, edge, clk = m.group(1).strip(), m.group(2), m.group(3)
            if clk != clock:
                raise ValueError(f"{path}: function clock {clk} is not pins.clock {clock}")
        expr = parse_expr(rhs)
        for v in expr.vars():
            if v not in inputs:
                raise ValueError(f"{path}: function uses {v}, not a data input")
        outputs.append(Output(lhs, expr, edge, clk))
    if sorted(o.pin for o in outputs) != sorted(outs_declared):
        raise ValueError(f"{path}: function defines {[o.pin for o in outputs]}, "
                         f"pins.outputs is {outs_declared}")
    outputs.sort(key=lambda o: outs_declared.index(o.pin))
    if enable:
        if any(not o.enable for o in outputs):
            raise ValueError(f"{path}: a latch cell must have latch outputs only")
        inputs = [p for p in inputs if p != enable]
    supplies: dict[str, str] = {}
    wells: dict[str, str] = {}
    for dname, d in data.get("domains", {}).items():
        supplies[dname] = d["kind"]
        if d.get("well") and d["well"] != dname:
            wells[dname] = d["well"]
    pin_domain = {}
    for net, nd in data.get("nets", {}).items():
        if "domain" in nd and (net in inputs or net in outs_declared or net == clock):
            pin_domain[net] = nd["domain"]
    iso = cell.get("isolation")
    if iso is not None:
        if not {"enable", "active", "clamp"} <= set(iso) or iso["enable"] not in inputs + [enable] \
                or iso["active"] not in ("low", "high") or iso["clamp"] not in ("0", "1", "hold"):
            raise ValueError(f"{path}: isolation must be {{enable = <input pin>, active = "
                             f"'low'|'high', clamp = '0'|'1'|'hold'}}, got {iso!r}")
        iso = dict(iso)
        hold_ok = enable == iso["enable"] and all(
            o.enable_high == (iso["active"] == "low") for o in outputs)
        if (iso["clamp"] == "hold") != bool(enable and hold_ok):
            raise ValueError(f"{path}: isolation clamp 'hold' goes with a latch whose enable is "
                             f"the isolation enable, transparent while isolation is off, got "
                             f"{iso!r} and function {text!r}")
    return CellInfo(name, inputs, outputs, clock, supplies, wells, pin_domain, text, iso, enable)


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port order of ``.subckt name`` in a SPICE file (continuation lines joined)."""
    text = netlist.read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        toks = line.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1] == name:
            return [t for t in toks[2:] if "=" not in t]
    raise ValueError(f"{netlist}: no .subckt {name}")
