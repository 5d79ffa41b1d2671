# ----------------------------------------------------------------------------
# query.py: committed model files evaluated at an operating point
# ----------------------------------------------------------------------------

import json
from dataclasses import dataclass
from pathlib import Path

from . import fit
from .operating import OperatingPoint


class QueryError(RuntimeError):
    pass


@dataclass(frozen=True)
class Answer:
    """One form's answer for one node state: a value with its worst held-out ratio, or its miss."""
    form: str
    family: str
    role: str
    state: int
    strike: str
    value_fc: float | None
    worst_ratio: float
    miss: dict | None = None

    @property
    def node(self) -> tuple[str, int]:
        return (self.role, self.state)


@dataclass(frozen=True)
class Forms:
    models: dict
    ratios: dict
    misses: dict


def read_forms(results: Path) -> Forms:
    """Every form's entries with their worst held-out ratios, and every miss list, keyed by (form, family, role,
    state)."""
    models, ratios, misses = {}, {}, {}
    for form in fit.FORMS:
        path = results / fit.MODEL_FILES[form]
        _, entries = fit.read_model_file(path)
        for model, item in zip(entries, json.loads(path.read_text())["entries"]):
            ratio = item.get("worst_heldout_ratio")
            if not isinstance(ratio, (int, float)) or not 0 <= ratio <= 1:
                raise QueryError(f"{path}: {model.label} carries worst_heldout_ratio {ratio!r}, not a ratio of 0 "
                                 f"to 1")
            key = (form, model.family, model.role, model.state)
            models[key], ratios[key] = model, float(ratio)
        for row in fit.read_misses(results / fit.MISS_FILES[form]):
            key = (form, row["family"], row["role"], int(row["state"]))
            if key in models:
                raise QueryError(f"{row['where']}: {row['family']} {row['role']} (stored {row['state']}) is both "
                                 f"written and missed by the {form} form")
            misses[key] = row
    return Forms(models, ratios, misses)


def point_values(point: OperatingPoint) -> dict:
    at = point.conditions
    return {"drive": float(point.drive), "load": at.load_ff, "vdd": at.vdd, "temp": at.temp_c, "tau_f": at.tau_f_ps}


def answers(forms: Forms, point: OperatingPoint, role: str | None = None, state: int | None = None) -> list[Answer]:
    """Each form's answer for every node state of the point's family, or the one named, in the order in which
    the query tries the forms: third, pair, one-parameter."""
    family = point.spec.family
    nodes  = sorted({(key[2], key[3]) for key in (*forms.models, *forms.misses) if key[1] == family})
    nodes  = [node for node in nodes if (role is None or node[0] == role) and (state is None or node[1] == state)]
    if not nodes:
        raise QueryError(f"the model files hold no node of {family} with role {role} and stored level {state}")
    values = point_values(point)
    found  = []
    for node_role, node_state in nodes:
        for form in fit.QUERY_ORDER:
            key = (form, family, node_role, node_state)
            if key in forms.models:
                model = forms.models[key]
                try:
                    value = fit.evaluate(model, values)
                except fit.FitError as problem:
                    raise QueryError(str(problem)) from None
                found.append(Answer(form, family, node_role, node_state, model.strike, value, forms.ratios[key]))
            elif key in forms.misses:
                row = forms.misses[key]
                found.append(Answer(form, family, node_role, node_state, row["strike"], None,
                                    float(row["worst_ratio"]), row))
            else:
                raise QueryError(f"{family} {node_role} (stored {node_state}) is neither written nor missed by the "
                                 f"{form} form")
    return found


def first_written(found: list[Answer]) -> Answer | None:
    """The answer of the first form, in the query's order, that writes the node state; None when all miss."""
    return next((answer for answer in found if answer.miss is None), None)


def answer_text(answer: Answer) -> str:
    name = fit.FORM_NAMES[answer.form]
    if answer.miss is not None:
        return (f"{name} form: missed, worst held-out error {answer.miss['worst_error_fc']} fC, "
                f"{answer.miss['worst_ratio']} times the limit")
    return f"{name} form: {answer.value_fc:.4g} fC, worst held-out ratio {answer.worst_ratio:.3g}"


def answered_text(found: list[Answer]) -> str:
    """Which form answers for a node state, and its held-out error, or that every form misses it."""
    first = first_written(found)
    if first is None:
        return "answer: none, every form misses this node state"
    return (f"answer: {first.value_fc:.4g} fC from the {fit.FORM_NAMES[first.form]} form, worst held-out ratio "
            f"{first.worst_ratio:.3g} of the limit for this node state")
