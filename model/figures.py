from model.biquad import Biquad, Transadmittance, im3_dbc, input_noise

NOISE_HZ = 10e6
TONES_HZ = (10e6, 11e6)
TONE_V = 0.075  # 150 mV peak differential, a side


def biquad(parameters, mode="filter"):
    """The half-circuit with the loop's transadmittances as the drawn core shows them."""
    nodes = parameters[mode]
    frequency = parameters["frequency_hz"]
    gm1 = Transadmittance.from_phasor(nodes["gm1"], frequency)
    gm3 = Transadmittance.from_phasor(nodes["gm3"], frequency)
    return Biquad(nodes["c1"], nodes["g1"], nodes["c2"], nodes["g2"], gm1, gm3)


def block_biquad(parameters):
    """The same half-circuit with the loop's transadmittances built from the OTA blocks alone.
    Each OTA's reverse admittance (its input devices' gate-drain overlap) lies between the same
    two nodes as the other OTA's forward path, so the loop's Gm1 is OTA1's forward less OTA3's
    reverse, and Gm3 the other way round. The drawn core adds its source-node wiring and the
    coupling between V1 and Vout, which this leaves out."""
    frequency = parameters["frequency_hz"]
    ota1, ota3 = parameters["ota1"], parameters["ota3"]
    gm1 = Transadmittance.from_phasor(ota1["forward"] - ota3["reverse"], frequency)
    gm3 = Transadmittance.from_phasor(ota3["forward"] - ota1["reverse"], frequency)
    nodes = parameters["filter"]
    return Biquad(nodes["c1"], nodes["g1"], nodes["c2"], nodes["g2"], gm1, gm3)


def figures(parameters):
    """The model's figures, in the units that the benches print."""
    filter_mode = biquad(parameters)
    blocks = block_biquad(parameters)
    ota_noise = [parameters[name]["noise"] for name in ("ota1", "ota2", "ota3")]
    g3 = [parameters[name]["g3"] for name in ("ota1", "ota2", "ota3")]
    noise = input_noise(filter_mode, NOISE_HZ, ota_noise, parameters["mixer_ohm"],
                        parameters["temperature_c"])
    fc = filter_mode.cutoff_hz()
    fosc = biquad(parameters, "test").oscillation_hz()
    return {
        "fc_mhz": fc / 1e6,
        "f0_mhz": filter_mode.f0_hz() / 1e6,
        "q": filter_mode.q(),
        "transimpedance_kohm": filter_mode.transimpedance_ohm() / 1e3,
        "noise_pa_rthz": noise * 1e12,
        "im3_dbc": im3_dbc(filter_mode, g3, *TONES_HZ, TONE_V),
        "fosc_mhz": fosc / 1e6,
        "fosc_ratio": fosc / fc,
        "gm1_us": filter_mode.gm1.gm * 1e6,
        "gm3_us": filter_mode.gm3.gm * 1e6,
        "lead1_ps": filter_mode.gm1.tau * 1e12,
        "lead3_ps": filter_mode.gm3.tau * 1e12,
        "fc_blocks_mhz": blocks.cutoff_hz() / 1e6,
        "q_blocks": blocks.q(),
        "lead1_blocks_ps": blocks.gm1.tau * 1e12,
        "lead3_blocks_ps": blocks.gm3.tau * 1e12,
    }
