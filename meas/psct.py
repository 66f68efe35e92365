#!/usr/bin/env python3
"""Combiner figures from the coupled-inductor model: minimum insertion loss and the least eigenvalue of the
normalised inductance matrix (the coupling matrix), read from the K and L elements of one subcircuit."""

import argparse
import ast
import math
import operator
import re
import sys

import numpy as np


class ModelError(ValueError):
    pass


def insertion_loss_min_db(k, q_primary, q_secondary):
    """Minimum insertion loss of a transformer, from Ng, Rejaei and Burghartz as quoted in equation 23 of
    'Design of RF Power Amplifiers using Parallel-Series Power Combining Transformers' (section EM-Simulation
    of the Proposed Transformer)."""
    for name, value in (("k", k), ("Qp", q_primary), ("Qs", q_secondary)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} must be a positive number, got {value!r}")
    if k > 1:
        raise ModelError(f"coupling factor above 1: {k}")
    x = 1.0 / (k * k * q_primary * q_secondary)
    return 10.0 * math.log10(1.0 + 2.0 * x + 2.0 * math.sqrt(x * (1.0 + x)))


def least_eigenvalue(coupling):
    """Least eigenvalue of a symmetric coupling matrix with unit diagonal; negative means not passive."""
    matrix = np.asarray(coupling, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.shape[0] < 2:
        raise ModelError(f"coupling matrix must be square, got shape {matrix.shape}")
    if not np.all(np.isfinite(matrix)):
        raise ModelError("coupling matrix holds a value that is not finite")
    if not np.allclose(matrix, matrix.T):
        raise ModelError("coupling matrix is not symmetric")
    if not np.allclose(np.diag(matrix), 1.0):
        raise ModelError("coupling matrix diagonal must be 1")
    return float(np.linalg.eigvalsh(matrix).min())


# netlist reading

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
_FUNCTIONS = {"sqrt": math.sqrt}
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)


def evaluate(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return spice_number(text)
    except ModelError:
        pass

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise ModelError(f"unknown parameter {node.id!r}")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in _FUNCTIONS:
            return _FUNCTIONS[node.func.id](*[walk(arg) for arg in node.args])
        raise ModelError(f"unsupported expression {text!r}")

    scaled = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])(?![\w])",
                    lambda match: repr(spice_number(match.group(0))), text.lower())
    try:
        tree = ast.parse(scaled, mode="eval")
    except SyntaxError as error:
        raise ModelError(f"unreadable expression {text!r}") from error
    return walk(tree)


def read_lines(path):
    lines = []
    with open(path, encoding="utf-8") as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    return lines


def read_couplings(path, subcircuit):
    """Inductor names and the coupling matrix of one subcircuit, with its .param values applied."""
    params = {}
    inductors = {}
    couplings = {}
    inside = False
    found = False
    for line in read_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(words[0]):]):
                params[name.lower()] = evaluate(value, params)
        elif head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit.lower()
            found = found or inside
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("l"):
            if len(words) < 4:
                raise ModelError(f"inductor line too short: {line!r}")
            inductors[head] = evaluate(words[3], params)
        elif inside and head.startswith("k"):
            if len(words) < 4:
                raise ModelError(f"coupling line too short: {line!r}")
            pair = (words[1].lower(), words[2].lower())
            couplings[pair] = evaluate(words[3], params)
    if not found:
        raise ModelError(f"no subcircuit {subcircuit!r} in {path}")
    if len(inductors) < 2:
        raise ModelError(f"subcircuit {subcircuit!r} has fewer than two inductors")
    names = sorted(inductors)
    index = {name: i for i, name in enumerate(names)}
    matrix = np.eye(len(names))
    for (first, second), value in couplings.items():
        if first not in index or second not in index:
            raise ModelError(f"coupling names an unknown inductor: {first} {second}")
        matrix[index[first], index[second]] = matrix[index[second], index[first]] = value
    return names, inductors, matrix


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--subckt", default="pa_psct")
    parser.add_argument("--k", type=float, default=0.8)
    parser.add_argument("--qp", type=float, default=11.6)
    parser.add_argument("--qs", type=float, default=9.0)
    args = parser.parse_args(argv)
    try:
        names, _, matrix = read_couplings(args.netlist, args.subckt)
        eigenvalue = least_eigenvalue(matrix)
        loss = insertion_loss_min_db(args.k, args.qp, args.qs)
    except (OSError, ModelError) as error:
        print(f"psct: {error}", file=sys.stderr)
        return 1
    print(f"inductors = {len(names)}")
    print(f"coupling_least_eigenvalue = {eigenvalue:.5f}")
    print(f"il_min_db = {loss:.4f}")
    if eigenvalue <= 0:
        print("psct: the coupling matrix is not positive definite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
