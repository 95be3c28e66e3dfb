"""Behavioural model of Colrail: one equation per block, fitted per corner from block simulations."""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RectBivariateSpline

from colrail.measure import MeasureError

NOMINAL = 1.30
REFERENCE = 0.9

# asinh(I / CURRENT_SCALE) is the pass device's interpolated quantity: logarithmic over the
# decades in use, and still smooth where a forward-biased drain junction turns the current round
CURRENT_SCALE = 1e-6

# the highest gate that the OTA is characterised at, below VIN
GATE_TOP = 0.15


# divider

@dataclass
class Divider:
    ratio: float        # FB over VOUT
    resistance: float   # VOUT to VSS, ohm

    def feedback(self, vout, ratio_error=0.0):
        return self.ratio * (1 + ratio_error) * vout

    def current(self, vout):
        return vout / self.resistance


def fit_divider(vout, fb, current):
    """Ratio and resistance by least squares through the origin."""
    vout, fb, current = (np.asarray(x, dtype=float) for x in (vout, fb, current))
    if len(vout) < 2 or not np.all(np.isfinite(vout * fb * current)):
        raise MeasureError("the divider sweep needs at least two finite points")
    ratio = float(np.dot(vout, fb) / np.dot(vout, vout))
    resistance = float(np.dot(vout, vout) / np.dot(vout, current))
    if not 0 < ratio < 1 or resistance <= 0:
        raise MeasureError(f"divider fit out of range: ratio {ratio:g}, resistance {resistance:g} ohm")
    return Divider(ratio, resistance)


# error amplifier

@dataclass
class Ota:
    """FB - REF at which the OTA's output current is zero, against its output (the pass gate):

        v_id = offset + common_mode (ref - REFERENCE) + (gate - gate_ref) / gain + curvature (gate - gate_ref)^2

    Each term is fitted at every supply of `supplies` and interpolated linearly in VIN between them.
    The output holds at `gate_floor` once the loop asks for more than the characterised range."""

    supplies: list
    offset: list            # V, at gate_ref
    gain: list              # V/V, output over input at gate_ref
    curvature: list         # 1/V
    gate_ref: list          # V, the gate that carries 1 mA
    transconductance: list  # S, for the datasheet
    common_mode: float      # V/V, offset change per volt of common-mode input
    gate_floor: float       # V
    bleeder: list = field(default_factory=list)  # A, range switch's sink on VOUT

    def _term(self, name, vin):
        return np.interp(vin, self.supplies, getattr(self, name))

    def input_error(self, gate, vin, ref=REFERENCE):
        step = gate - self._term("gate_ref", vin)
        return (self._term("offset", vin) + self.common_mode * (ref - REFERENCE)
                + step / self._term("gain", vin) + self._term("curvature", vin) * step ** 2)

    def bleeder_current(self, vin):
        return self._term("bleeder", vin)


def zero_crossings(fb, current, ref):
    """FB - REF where each column of `current` (rows: the FB points) crosses zero, and the slope there.

    The OTA's output current is straight in FB over a few mV, so a line through the points finds
    the crossing even when it lies outside them."""
    fb = np.asarray(fb, dtype=float) - ref
    current = np.asarray(current, dtype=float)
    if current.ndim != 2 or current.shape[0] != len(fb) or len(fb) < 2:
        raise MeasureError("the OTA sweep needs at least two FB points for every gate voltage")
    slope, intercept = np.polyfit(fb, current, 1)
    if np.any(slope <= 0):
        raise MeasureError("the OTA's output current does not rise with FB at every gate voltage")
    return -intercept / slope, slope


def fit_ota_terms(gate, input_error, window, gate_ref):
    """Offset, gain and curvature of one supply, from the points whose gate lies inside window."""
    gate, input_error = np.asarray(gate, dtype=float), np.asarray(input_error, dtype=float)
    inside = (gate >= window[0]) & (gate <= window[1])
    if inside.sum() < 5:
        raise MeasureError(f"only {inside.sum()} OTA points lie in the operating window {window[0]:.3f} to {window[1]:.3f} V")
    curvature, slope, offset = np.polyfit(gate[inside] - gate_ref, input_error[inside], 2)
    if slope <= 0:
        raise MeasureError("the OTA's fitted gain is not positive")
    residual = float(np.max(np.abs(np.polyval((curvature, slope, offset), gate[inside] - gate_ref) - input_error[inside])))
    return float(offset), float(1 / slope), float(curvature), residual


# pass device

@dataclass
class PassDevice:
    """Drain current of the self-cascode pass device against V_SG and V_SD, one surface per supply,
    interpolated linearly in VIN between supplies; a single surface serves every VIN. Dropout is the
    corner of the same surface where V_SD falls to tens of mV."""

    supplies: list
    source_gate: list   # per supply, rising V_SG grid
    source_drain: list  # per supply, rising V_SD grid
    current: list       # per supply, [V_SG][V_SD] in A

    def __post_init__(self):
        self._surfaces = []
        for vsg, vsd, current in zip(self.source_gate, self.source_drain, self.current):
            current = np.asarray(current, dtype=float)
            if current.shape != (len(vsg), len(vsd)):
                raise MeasureError("a pass-device table does not match its grid")
            self._surfaces.append(RectBivariateSpline(vsg, vsd, np.arcsinh(current / CURRENT_SCALE), kx=3, ky=3))

    def drain_current(self, vsg, vsd, vin):
        vsg, vsd, vin = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vsg, vsd, vin)))
        if len(self.supplies) == 1:
            return CURRENT_SCALE * np.sinh(self._surfaces[0].ev(vsg, vsd))
        result = np.empty(vsg.shape)
        supplies = np.asarray(self.supplies)
        index = np.clip(np.searchsorted(supplies, vin) - 1, 0, len(supplies) - 2)
        for i in np.unique(index):
            chosen = index == i
            weight = np.clip((vin[chosen] - supplies[i]) / (supplies[i + 1] - supplies[i]), 0, 1)
            low = np.sinh(self._surfaces[i].ev(vsg[chosen], vsd[chosen]))
            high = np.sinh(self._surfaces[i + 1].ev(vsg[chosen], vsd[chosen]))
            result[chosen] = (1 - weight) * low + weight * high
        return CURRENT_SCALE * result


# closed loop

@dataclass
class Regulator:
    divider: Divider
    ota: dict           # range name to Ota
    pass_device: PassDevice

    def regulate(self, span, vin, load, ref=REFERENCE, offset=0.0, ratio_error=0.0, steps=40):
        """VOUT and the pass gate where the four blocks agree.

        The OTA draws no current at DC, so FB - REF equals its input error at the gate voltage
        (plus any mismatch offset). The divider turns FB into VOUT, and the pass device must then
        carry the load, the divider and the bleeder. The gate is found by bisection; when even the
        OTA's floor cannot carry the load, the regulator is in dropout and VOUT alone is solved."""
        ota = self.ota[span]
        vin, load, ref, offset, ratio_error = np.broadcast_arrays(
            *(np.asarray(x, dtype=float) for x in (vin, load, ref, offset, ratio_error)))

        def vout_at(gate):
            fb = ref + ota.input_error(gate, vin, ref) + offset
            return fb / (self.divider.ratio * (1 + ratio_error))

        def surplus(gate, vout):
            needed = load + self.divider.current(vout) + ota.bleeder_current(vin)
            return self.pass_device.drain_current(vin - gate, vin - vout, vin) - needed

        # regulation: surplus falls as the gate rises
        low = np.full(vin.shape, ota.gate_floor)
        high = vin - GATE_TOP
        for _ in range(steps):
            middle = 0.5 * (low + high)
            rising = surplus(middle, vout_at(middle)) > 0
            low = np.where(rising, middle, low)
            high = np.where(rising, high, middle)
        gate = 0.5 * (low + high)
        vout = vout_at(gate)

        # dropout: the gate sits at the floor and VOUT falls until the pass device carries the load
        dropped = surplus(np.full(vin.shape, ota.gate_floor), vout_at(np.full(vin.shape, ota.gate_floor))) < 0
        if np.any(dropped):
            floor = np.full(vin.shape, ota.gate_floor)
            bottom, top = vin - 0.75, vin - 0.01
            for _ in range(steps):
                middle = 0.5 * (bottom + top)
                rising = surplus(floor, middle) > 0
                bottom = np.where(rising, middle, bottom)
                top = np.where(rising, top, middle)
            vout = np.where(dropped, 0.5 * (bottom + top), vout)
            gate = np.where(dropped, floor, gate)

        top = vin - GATE_TOP
        if np.any(surplus(top, vout_at(top)) > 0):
            raise MeasureError(f"the load is below what the pass device leaks with its gate {GATE_TOP} V under VIN")
        return vout, gate


# serialisation, so that the yield run can rebuild a corner's model from its signoff run

def to_dict(regulator, mismatch):
    return {
        "divider": vars(regulator.divider),
        "ota": {span: vars(ota) for span, ota in regulator.ota.items()},
        "pass_device": {name: getattr(regulator.pass_device, name)
                        for name in ("supplies", "source_gate", "source_drain", "current")},
        "mismatch": mismatch,
    }


def from_dict(data):
    try:
        regulator = Regulator(Divider(**data["divider"]),
                              {span: Ota(**terms) for span, terms in data["ota"].items()},
                              PassDevice(**data["pass_device"]))
        return regulator, data["mismatch"]
    except (KeyError, TypeError) as error:
        raise MeasureError(f"model parameters are incomplete: {error}") from error
