# Pole Q from the ringing after a pulse

import math
import sys

import numpy as np

from novif import measure, spice
from novif.measure import MeasureError

# end of the input pulse in benches/ringdown.sp and benches/conventional.sp
PULSE_END_S = 0.562e-6

# fitting window after the pulse, by bench: start, end, least decay or growth in the window (dB)
# Both windows start 0.3 us after the pulse, when the op-amps' own fast modes have died away. The decay
# window ends at 3.5 us, about 29 dB down at Q = 14 and 23 dB at Q = 17, well above the simulator's floor.
# The growth window closes early where the output first moves LINEAR_V from rest, before the op-amps limit.
WINDOWS = {
    "ringdown": (0.3e-6, 3.5e-6, 20.0),
    "conventional": (0.3e-6, 5.4e-6, 10.0),
}
LINEAR_V = 0.2


def crossings(time, signal):
    """Times at which the signal rises through zero."""
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    share = -signal[rising] / (signal[rising + 1] - signal[rising])
    return time[rising] + share * (time[rising + 1] - time[rising])


def ring(time, signal, start, stop, path="table"):
    """Ringing frequency and signed amplitude time constant between two times.

    The time constant is negative for a growing oscillation.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    rest = signal[time < PULSE_END_S - 0.1e-6]
    if len(rest) < 10:
        raise MeasureError(f"{path}: no rest level before the pulse")
    inside = (time >= start) & (time <= stop)

    # frequency from the rising zero crossings about the rest level
    rises = crossings(time[inside], signal[inside] - np.mean(rest))
    if len(rises) < 6:
        raise MeasureError(f"{path}: {len(rises)} rising crossings between {start * 1e6:.2f} and "
                           f"{stop * 1e6:.2f} us, at least 6 needed")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])

    # log envelope against time, one amplitude a period
    ends, amplitudes = measure.envelope(time, signal, frequency, start)
    keep = ends <= stop
    ends, amplitudes = ends[keep], amplitudes[keep]
    if len(amplitudes) < 5 or np.any(amplitudes <= 0):
        raise MeasureError(f"{path}: {len(amplitudes)} usable periods in the window, at least 5 needed")
    slope, _ = np.polyfit(ends, np.log(amplitudes), 1)
    if slope == 0:
        raise MeasureError(f"{path}: the envelope neither decays nor grows")
    return frequency, -1 / slope, ends, amplitudes


def pole_q(frequency, tau):
    """Signed Q of the pair whose ringing has this frequency and amplitude time constant.

    This is pi f tau to within 1 / (8 Q^2).
    """
    return math.copysign(math.sqrt(1 + (2 * math.pi * frequency * tau) ** 2) / 2, tau)


def main(argv):
    bench = argv[1] if len(argv) > 1 else "ringdown"
    if bench not in WINDOWS or len(argv) > 2:
        sys.exit(f"usage: python3 -m novif.ringdown [{'|'.join(WINDOWS)}]")
    first, last, least_db = WINDOWS[bench]
    path = spice.run_folder() / f"{bench}.txt"
    try:
        header, data = measure.read_table(path, until=PULSE_END_S + last)
        time, out = data[:, 0], measure.column(header, data, "v(out)", path)

        # close the growth window before the op-amps limit
        start, stop = PULSE_END_S + first, PULSE_END_S + last
        if bench == "conventional":
            rest = np.mean(out[time < PULSE_END_S - 0.1e-6])
            large = np.nonzero((time > start) & (np.abs(out - rest) > LINEAR_V))[0]
            if len(large):
                stop = min(stop, time[large[0]])
        print(f"{bench}: fitting {start * 1e6:.3f} to {stop * 1e6:.3f} us", flush=True)

        frequency, tau, ends, amplitudes = ring(time, out, start, stop, path)
        change_db = 20 * math.log10(amplitudes[-1] / amplitudes[0])
        print(f"{bench}: envelope {1e3 * amplitudes[0]:.2f} to {1e3 * amplitudes[-1]:.2f} mV "
              f"over {len(amplitudes)} periods", flush=True)
        if abs(change_db) < least_db:
            raise MeasureError(f"{path}: the envelope changes by {change_db:.1f} dB in the window, "
                               f"at least {least_db:g} dB needed")
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")
    print(f"q_pole = {pole_q(frequency, tau):.3f}")
    print(f"f_ring_mhz = {frequency / 1e6:.4f}")
    print(f"tau_us = {tau * 1e6:.4f}")
    print(f"change_db = {change_db:.2f}")


if __name__ == "__main__":
    main(sys.argv)
