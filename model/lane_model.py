"""Real-number lane built from a corner's characterisation: edge responses, eyes and the lane hook."""
import numpy as np

from model import eye
from model.characterise import characterise

UI = eye.UI


# the ladder's nominal tap below the receiving rail, where the equaliser's input balances
VREF_BELOW_RAIL = 0.1


def equaliser_step(characterisation, mode, code):
    """Time axis and step per volt of the characterised equaliser at a peaking code, between the
    mode's own pad levels."""
    ctle = characterisation.get("ctle")
    if not ctle or mode not in ctle.get("mode_step_vv", {}):
        raise ValueError(f"the characterisation holds no equaliser step for {mode} mode")
    if code not in ctle["mode_step_vv"][mode]:
        raise ValueError(f"the characterisation holds no equaliser step at code {code!r}")
    return ctle["tau"], ctle["mode_step_vv"][mode][code]


def link_of(characterisation, mode, signal="slicer", code=None):
    """Link of one mode; signal is `slicer` (pad against the receiving rail, which vref follows)
    or `pad` (pad against ground, as the lane bench measured it before the equaliser).

    With a peaking code the link is the equaliser's differential output, decided at 0 V: every
    response (victim steps with their passive tails, crosstalk and the clock lane's ripple) is
    the signal less vref, passed through the equaliser's impulse response at that code, taken
    from its step between the mode's own pad levels.
    """
    data = characterisation["modes"][mode]
    if signal not in data["responses"]:
        raise ValueError(f"no {signal!r} responses in the {mode} characterisation")
    responses = data["responses"][signal]
    passive = data["passive"]
    rise, fall = eye.balance(data["tau"], responses["rise"], responses["fall"])
    tau, rise = eye.extend_step(data["tau"], rise, passive["victim_tau"], passive["victim"])
    _, fall = eye.extend_step(data["tau"], fall, passive["victim_tau"], passive["victim"])
    if code is None:
        return eye.Link(mode, tau, rise, fall, responses["low"], passive["crosstalk_tau"], passive["crosstalk"],
                        responses["ripple"])

    impulse = eye.equaliser_impulse(*equaliser_step(characterisation, mode, code))
    vref = -VREF_BELOW_RAIL if signal == "slicer" else characterisation["rx_vdd"] - VREF_BELOW_RAIL
    grid, rise = eye.uniform(tau, rise)
    _, fall = eye.uniform(tau, fall)
    crosstalk = [eye.uniform(passive["crosstalk_tau"], response) for response in passive["crosstalk"]]
    return eye.Link(mode, grid, eye.equalised(impulse, rise), eye.equalised(impulse, fall),
                    np.sum(impulse) * (responses["low"] - vref), crosstalk[0][0],
                    [eye.equalised(impulse, response) for _, response in crosstalk],
                    eye.equalised_periodic(impulse, responses["ripple"]))


def rail_difference(characterisation, mode, victim):
    """Sending rail against the receiving rail over the stream, by the same superposition."""
    data = characterisation["modes"][mode]
    responses = data["responses"]["rails"]
    victim = np.asarray(victim)
    t = np.arange(0.0, (victim.size + 4) * UI, eye.STEP)
    rise, fall = eye.balance(data["tau"], responses["rise"], responses["fall"])
    ripple = eye.periodic(responses["ripple"])
    v = eye.ripple_wave(ripple, t - UI) + eye.superpose(eye.victim_deltas(victim), UI, UI, data["tau"], rise,
                                                         fall, t)
    return t, v


def long_model(corner, folder, code=None):
    """Long-mode characterisation of the corner, run in folder, and its link: the pad against
    ground without a code, the equaliser's differential output (pad less vref through it) with one."""
    folder.mkdir(parents=True, exist_ok=True)
    characterisation = characterise(corner, folder, modes=("long",), energy=False)
    if code is None:
        return characterisation, link_of(characterisation, "long", signal="pad")
    return characterisation, link_of(characterisation, "long", code=code)


def victim_and_streams(victim_bits, aggressor_bits, aggressor_lead):
    """Victim bits and the aggressors' bits that leave with them."""
    if len(aggressor_bits) != 2:
        raise ValueError("two aggressor streams are needed")
    if isinstance(aggressor_lead, bool) or not isinstance(aggressor_lead, int) or aggressor_lead < 0:
        raise ValueError(f"aggressor_lead must be a whole number of bits, 0 or more, got {aggressor_lead!r}")
    victim = np.asarray(victim_bits)
    streams = []
    for stream in aggressor_bits:
        if len(stream) < victim.size + aggressor_lead:
            raise ValueError("each aggressor stream must cover the victim's bits after its lead")
        streams.append(np.asarray(stream)[aggressor_lead:aggressor_lead + victim.size])
    return victim, streams


def long_eye_height(link, victim_bits, aggressor_bits, skip=16, aggressor_lead=0):
    """Model eye height in mV, long mode, 0.5 UI wide, on a link from long_model.

    aggressor_bits holds the two aggressors' streams, and aggressor bit k + aggressor_lead leaves
    its pad on the same clock edge as victim bit k. The bits before the first are taken as the
    first held, and the first `skip` bits are left out of the eye.
    """
    victim, streams = victim_and_streams(victim_bits, aggressor_bits, aggressor_lead)
    return link.eye(victim, streams, (0.0, 0.0), skip=skip).height_mv


def eye_centre_after_launch(link, victim_bits, aggressor_bits, skip):
    """Time from the sending pad's edge that launches a bit to the middle of its eye, in s.

    The aggressors ride on the victim's clock edges, and the eye is found as the lane finds it.
    """
    victim, streams = victim_and_streams(victim_bits, aggressor_bits, 0)
    found = link.eye(victim, streams, (0.0, 0.0), skip=skip)
    return link.peak_delay() - UI / 2 + found.centre_ps * 1e-12
