"""Design constants shared by the benches and the measurements."""

VREFP = 1.1
VREFN = 0.1
VCM = 0.6
LSB = (VREFP - VREFN) / 128
CODES = 128
CLOCK_PERIOD = 50e-9
CLOCK_HIGH = 25e-9

# Group delay of the pre-amplifier at tt, code 2, with the quantizer as load (gain bench).
TAU_D = 3.5e-9

# The quantizer's capacitor ratio gives LSB_q = LSB, so alpha is 1 by design.
ALPHA = 1.0

GAIN_RANGE = (3.6, 4.4)
TRIM_CODES = (0, 1, 2, 3)


def ideal_code(vin):
    """Code whose DAC level is nearest the input, before any clipping."""
    return (vin - VREFN) / LSB
