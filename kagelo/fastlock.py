import re

from kagelo import model

# extra pump current, in units of the normal current, on a pulse older than the threshold
BOOST = 2.0


class FastlockError(model.ModelError):
    pass


def boost_after(params):
    """Pulse age at which the boost engages, from the detector's figures.

    This is the threshold of a slope control that taps the lock window's delay line at its
    midpoint, which the reference edge reaches half of the window, clock and reset delays after
    it. The detector's pulse starts one clock delay after the edge and must outlast the rest.
    """
    return 0.5 * (params.window_s + params.t_reset - params.t_pfd)


def boosted_model(text, boost, after):
    """The loop model's text with every pump card given the boost and its threshold."""
    if not boost >= 0 or not after > 0:
        raise FastlockError("the boost must not be negative and its threshold must be positive")
    pattern = re.compile(r"^(\.model\s+\w+\s+kg_cplf_va\b.*?)(?=^[^+])", re.M | re.S | re.I)
    if not pattern.search(text):
        raise FastlockError("the loop model has no kg_cplf_va card")
    extra = f"+ boost={boost:.6g} boost_after={after:.6g}\n"
    return pattern.sub(lambda match: match.group(1) + extra, text)


def model_lines(params, boost=BOOST, after=None):
    """kagelo.model's lines with the loop model inlined and its pump boosted."""
    after = boost_after(params) if after is None else after
    lines = model.model_lines(params)
    include = f".include {model.MODEL}"
    if lines.count(include) != 1:
        raise FastlockError("the model lines do not include the loop model exactly once")
    text = boosted_model(model.MODEL.read_text(), boost, after)
    index = lines.index(include)
    return lines[:index] + text.splitlines() + lines[index + 1:]
