"""Input-referred noise of a clocked comparator from small-signal spectra, as an estimate."""

import numpy as np

from nevka import bench, measure
from nevka.measure import MeasurementError, _array


def integrated_noise(frequency, density, window):
    """Rms input noise of an amplifier that integrates for a fixed window, from its input-referred density.

    The density is one-sided, in V/sqrt(Hz). Integration over a window of length T weights the spectrum by
    sinc^2(pi f T), which passes white noise as if through a bandwidth of 1/(2T).
    """
    frequency = _array(frequency, "frequency")
    density = _array(density, "density", frequency.size)
    if window <= 0 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the window must be positive and the frequencies must rise from above zero")
    if frequency[-1] * window < 20:
        raise MeasurementError("the spectrum must reach well past 1/T")
    weight = np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def combined(*parts):
    return float(np.sqrt(sum(part ** 2 for part in parts)))


SWING = 0.4  # output fall at which the latch's PMOS devices take over from the amplifier


def circuit(run, position):
    tap = run.tap(position)
    lines = bench.supplies(run) + bench.clock(run, run.period / 2) + bench.ladder()
    lines += ["Xclock clk phs phsb phe ckr supply 0 nevka_clkdrv", "Cwckr ckr 0 150f", "Cwphs phs 0 1.2p", "Cwphsb phsb 0 1.2p", "Cwphe phe 0 0.5p"]
    lines += bench.logic_line("tm", "tm", 0)
    trims = []
    for bit in range(7):
        lines += bench.logic_line(f"trim{bit}", f"trim{bit}", run.vdd if bit == 6 else 0)
        trims.append(f"trim{bit}")

    # comparator in operation, for the integration window
    lines += [f"Vin in_source 0 dc {tap + 1e-3}", f"Rin in_source in {bench.INPUT_OHMS}",
              f"Xc in tap{position} phs phsb phe tm {' '.join(trims)} t tb supply 0 nevka_comparator", "Cwt t 0 15f"]

    # sampler held in tracking, for the sampled noise
    lines += [f"Vsample sample_source 0 dc {tap} ac 0", f"Rsample sample_source sample_in {bench.INPUT_OHMS}",
              f"Xsampler sample_in tap{position} supply 0 0 sample_p sample_n supply 0 nevka_sampler"]

    # amplifier frozen part way through its integration
    lines += [f"Vcommon common 0 dc {tap}", "Vsignal amp_p common dc 0 ac 1",
              "Xamp amp_p common supply hold_p hold_n supply 0 nevka_dynamp",
              f"Vhold_p hold_p 0 dc {run.vdd - SWING / 2}", f"Vhold_n hold_n 0 dc {run.vdd - SWING / 2}",
              "Hsense_p sense_p 0 Vhold_p 1", "Hsense_n sense_n 0 Vhold_n 1"]
    return lines


def window(run, session):
    """PHE rising to the output common mode falling by the latch's swing, at the second sample."""
    session.command("save v(phe) v(xc.outp) v(xc.outn)")
    session.tran(5e-12, 2 * run.period)
    time = session.vector("time")
    start = measure.crossing(time, session.vector("v(phe)"), run.vdd / 2, 1.5 * run.period, rising=True)
    common = (session.vector("v(xc.outp)") + session.vector("v(xc.outn)")) / 2
    end = measure.crossing(time, common, run.vdd - SWING, start, rising=False)
    return end - start


def comparator_noise(run, session, position, title):
    """Integration window, amplifier noise and sampled noise (rms, input-referred) of one comparator at its tap.

    The deck is loaded into the session in place of any circuit already there.
    """
    path = bench.deck(run, title, ["nevka_comparator"], circuit(run, position))
    bench.load(session, path, solver=False)
    integration = window(run, session)

    session.command("delete all")
    session.command("option sparse")
    session.command("noise v(sample_p,sample_n) vsample dec 20 1e3 1e12")
    sampled = float(session.vector("onoise_total")[0])
    session.command("noise v(sense_p,sense_n) vsignal dec 40 1e3 1e12")
    session.command("setplot previous")
    frequency = np.real(session.vector("frequency"))
    amplifier = integrated_noise(frequency, session.vector("inoise_spectrum"), integration)
    return integration, amplifier, sampled
