import json
import math
from dataclasses import dataclass

import numpy as np

from butro.trim import ACQ_BITS, PVT_BITS

STAGES = 4
PHASES = 8
OFFSET_HZ = 10e6


def bits(code, count):
    code = np.atleast_1d(np.asarray(code, dtype=int))
    return np.stack([(code >> bit) & 1 for bit in range(count)]).astype(float)


def log_interp(x, xs, ys):
    """Piecewise linear in log x, carried on by the end segments outside the table."""
    u, us = np.log(x), np.log(xs)
    y = np.interp(u, us, ys)
    low, high = u < us[0], u > us[-1]
    y[low] = ys[0] + (u[low] - us[0]) * (ys[1] - ys[0]) / (us[1] - us[0])
    y[high] = ys[-1] + (u[high] - us[-1]) * (ys[-1] - ys[-2]) / (us[-1] - us[-2])
    return y


# BANK
# I(code, VR) = I_0(VR) + sum_k PVT_k I_pk(VR) + sum_j ACQ_j I_aj(VR), each term simulated alone,
# with I_pk near 2^k I_p and I_aj near 2^j I_a. The bank's gates hang on VBP, which the bias holds
# whatever the code, so the terms add.

@dataclass
class Bank:
    vr: np.ndarray  # grid, V
    base: np.ndarray  # I_0 on the grid, A
    pvt: np.ndarray  # one row a PVT bit, A
    acq: np.ndarray  # one row an ACQ bit, A

    def current(self, pvt, acq, vr):
        vr = np.atleast_1d(np.asarray(vr, dtype=float))
        pvt_terms = np.array([np.interp(vr, self.vr, row) for row in self.pvt])
        acq_terms = np.array([np.interp(vr, self.vr, row) for row in self.acq])
        return (np.interp(vr, self.vr, self.base) + np.sum(bits(pvt, PVT_BITS) * pvt_terms, axis=0)
                + np.sum(bits(acq, ACQ_BITS) * acq_terms, axis=0))

    def save(self, path):
        with open(path, "w") as handle:
            json.dump({name: getattr(self, name).tolist() for name in self.__dataclass_fields__}, handle)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls(**{name: np.array(value) for name, value in json.load(handle).items()})

    def units(self, vr):
        """I_0, I_p and I_a at one VR, the unit steps taken over the whole of each bank."""
        at = lambda row: float(np.interp(vr, self.vr, row))
        return (at(self.base), sum(at(row) for row in self.pvt) / (2 ** PVT_BITS - 1),
                sum(at(row) for row in self.acq) / (2 ** ACQ_BITS - 1))


# RING
# The core fed from a current I settles at VR(I) and runs at f(I). Both are read from runs at a few
# bench currents and fitted by cubics in ln I, VR(I) = sum_k v_k ln^k I and
# f(I) = exp(sum_k c_k ln^k I), which carry on along their end tangents outside those currents.
# Each run also gives the ring nodes' rising crossings as fractions of the period, in phase order,
# and each buffer's delay from its node to PHk, which are joined linearly in ln I.

FIT_ORDER = 3


def fitted(x, xs, ys):
    u, us = np.log(x), np.log(xs)
    polynomial = np.polynomial.Polynomial.fit(us, ys, min(FIT_ORDER, len(us) - 1))
    slope = polynomial.deriv()
    edge = np.clip(u, us[0], us[-1])
    return polynomial(edge) + slope(edge) * (u - edge)


@dataclass
class Ring:
    current: np.ndarray  # A, rising
    vr: np.ndarray  # V
    frequency: np.ndarray  # Hz
    slew: np.ndarray  # V/s, ring node at mid-swing
    node_phase: np.ndarray  # one row a bench current, one column a node in phase order, in periods
    buffer_delay: np.ndarray  # one row a bench current, one column a buffer, s

    def vr_at(self, current):
        return fitted(np.atleast_1d(current), self.current, self.vr)

    def frequency_at(self, current):
        return np.exp(fitted(np.atleast_1d(current), self.current, np.log(self.frequency)))

    def columns_at(self, current, table):
        """One row of table at a current, from the bench currents whose row was measured."""
        known = ~np.isnan(table).any(axis=1)
        if known.sum() < 2:
            return np.full(table.shape[1], np.nan)
        return np.array([log_interp(np.atleast_1d(current), self.current[known], column[known])[0]
                         for column in table.T])


# JITTER
# The device noise current of one delay cell, S_i in A^2/Hz, acts on the node capacitance C over
# one transition VR/slew, so each crossing moves by v_n/slew with v_n = sqrt(S_i t_tr / 2) / C.
# A period holds 2 x STAGES crossings. The white period jitter then gives the 1/f^2 skirt
# L(df) = f^3 sigma_T^2 / df^2. Flicker noise and supply noise are left out.

def period_jitter(current_density, capacitance, vr, slew):
    transition = vr / slew
    voltage = math.sqrt(current_density * transition / 2) / capacitance
    return math.sqrt(2 * STAGES) * voltage / slew


def phase_noise_dbc(frequency, jitter, offset=OFFSET_HZ):
    return 10 * math.log10(frequency ** 3 * jitter ** 2 / offset ** 2)


# WHOLE MODEL

@dataclass
class Model:
    corner: str
    vdd: float
    bank: Bank
    ring: Ring
    noise_density: float = float("nan")  # A^2/Hz, delay cell at noise_vr
    node_capacitance: float = float("nan")  # F
    noise_vr: float = float("nan")  # V

    def operating_point(self, pvt, acq):
        """Ring current and VR where the bank's current at VR equals the ring's draw, by bisection."""
        pvt, acq = np.broadcast_arrays(np.atleast_1d(pvt), np.atleast_1d(acq))
        low = np.full(pvt.shape, self.ring.current[0] / 2)
        high = np.full(pvt.shape, self.ring.current[-1] * 2)
        for _ in range(60):
            middle = np.sqrt(low * high)
            surplus = self.bank.current(pvt, acq, self.ring.vr_at(middle)) > middle
            low, high = np.where(surplus, middle, low), np.where(surplus, high, middle)
        current = np.sqrt(low * high)
        return current, self.ring.vr_at(current)

    def frequency(self, pvt, acq):
        return self.ring.frequency_at(self.operating_point(pvt, acq)[0])

    def phase_errors(self, pvt, acq):
        """Adjacent spacing of PH0 to PH7 less 45 degrees: ring spacing plus the change of buffer delay."""
        current = self.operating_point(pvt, acq)[0][0]
        period = 1 / self.ring.frequency_at(current)[0]
        node = self.ring.columns_at(current, self.ring.node_phase)
        delay = self.ring.columns_at(current, self.ring.buffer_delay)
        output = node + delay / period
        spacing = np.diff(np.append(output, output[0] + 1))
        return 360 * spacing - 360 / PHASES

    def jitter(self, pvt, acq):
        current, vr = (value[0] for value in self.operating_point(pvt, acq))
        slew = float(log_interp(np.atleast_1d(current), self.ring.current, self.ring.slew)[0])
        return period_jitter(self.noise_density, self.node_capacitance, vr, slew)

    # CODE TABLES

    def frequency_table(self):
        """Frequency at all 2048 codes, one row a PVT code."""
        pvt, acq = np.meshgrid(np.arange(2 ** PVT_BITS), np.arange(2 ** ACQ_BITS), indexing="ij")
        return self.frequency(pvt.ravel(), acq.ravel()).reshape(pvt.shape)

    def acq_steps_pct(self, pvt):
        """Frequency step of each ACQ increment at one PVT code."""
        curve = self.frequency(np.full(2 ** ACQ_BITS, pvt), np.arange(2 ** ACQ_BITS))
        return 100 * np.diff(curve) / curve[:-1]

    def carry_overlap_pct(self):
        """At each PVT carry, how far ACQ 63 of the lower code runs above ACQ 0 of the upper."""
        lower = np.arange(2 ** PVT_BITS - 1)
        top = self.frequency(lower, np.full(lower.shape, 2 ** ACQ_BITS - 1))
        bottom = self.frequency(lower + 1, np.zeros(lower.shape, dtype=int))
        return 100 * (top / bottom - 1)

    # FILES

    def save(self, path):
        fields = {"corner": self.corner, "vdd": self.vdd, "noise_density": self.noise_density,
                  "node_capacitance": self.node_capacitance, "noise_vr": self.noise_vr,
                  "bank": {name: getattr(self.bank, name).tolist() for name in Bank.__dataclass_fields__},
                  "ring": {name: getattr(self.ring, name).tolist() for name in Ring.__dataclass_fields__}}
        with open(path, "w") as handle:
            json.dump(fields, handle, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            fields = json.load(handle)
        bank = Bank(**{name: np.array(value) for name, value in fields.pop("bank").items()})
        ring = Ring(**{name: np.array(value) for name, value in fields.pop("ring").items()})
        return cls(bank=bank, ring=ring, **fields)
