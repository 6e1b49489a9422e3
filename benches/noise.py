import time

from nevka import bench, noise

POSITION = 31


def noise_bench():
    run = bench.conditions()
    bench.source("estimate from .noise on the schematic")
    session = bench.session(run, "noise")
    integration, amplifier, sampled = noise.comparator_noise(run, session, POSITION, "noise comparator at the top tap")

    bench.figure("vn_top_mv", 1e3 * noise.combined(sampled, amplifier))
    print(f"estimate from .noise: integration window {1e12 * integration:.0f} ps, amplifier {1e3 * amplifier:.3f} mV rms, "
          f"sampled {1e3 * sampled:.3f} mV rms", flush=True)
    print(f"cpu: {time.process_time():.0f} s", flush=True)


bench.main(noise_bench)
