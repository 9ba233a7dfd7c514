"""Model against transistors: rebuilt registers, the frequency word, its error and the TDC offset."""

import numpy as np
import pytest

from hakea import agreement

PRESET = 600 << 16


# registers rebuilt from the errors

def test_registers_follow_the_logic():
    integral, p = agreement.registers([-3, 2, 0, 8], PRESET, kp=32, ki=1024)
    assert list(integral) == [PRESET, PRESET - 3072, PRESET - 1024, PRESET - 1024]
    # e < 0 (DIV early) adds load, a positive code; e > 0 removes it
    assert list(p) == [0, 6, -4, 0]


def test_registers_refuse_a_garbled_error():
    with pytest.raises(ValueError):
        agreement.registers([0, 9], PRESET, 16, 16)
    with pytest.raises(ValueError):
        agreement.registers([0, 1.5], PRESET, 16, 16)
    with pytest.raises(ValueError):
        agreement.registers([0, 1], -1, 16, 16)


# frequency word

def test_frequency_word_adds_both_paths():
    word = agreement.frequency_word([PRESET, PRESET + 65536, PRESET + 131072], [0, 1, 2], 1e6, -1e3)
    assert word == pytest.approx([0.0, 1e6 - 1e3, 2e6 - 3e3])


def test_frequency_word_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        agreement.frequency_word([0, 1, 2], [0, 1], 1.0, 1.0)


# error

def test_error_is_a_share_of_the_transistor_peak():
    assert agreement.trajectory_error_pct([0, 1, 3], [0, 1, 2]) == pytest.approx(50.0)
    assert agreement.trajectory_error_pct([0, 1, 2], [0, 1, 3]) == pytest.approx(100 / 3)
    assert agreement.trajectory_error_pct([0, -1.1, -2.2], [0, -1, -2]) == pytest.approx(10.0)


def test_error_refuses_garbled_input():
    with pytest.raises(ValueError):
        agreement.trajectory_error_pct([0, 1], [0, 0])
    with pytest.raises(ValueError):
        agreement.trajectory_error_pct([0, np.nan], [0, 1])
    with pytest.raises(ValueError):
        agreement.trajectory_error_pct([0, 1, 2], [0, 1])


# TDC offset

@pytest.mark.parametrize("shift", [3.2e-12, -4.1e-12])
def test_tdc_offset_recovers_a_known_shift(shift):
    spacing = 6e-12 * (np.arange(1, 17) - 8.5)
    tau = np.random.default_rng(5).uniform(-40e-12, 40e-12, 300)
    ones = (spacing[None, :] + shift <= tau[:, None]).sum(axis=1)
    found, misreads = agreement.tdc_offset(tau, ones, spacing)
    assert misreads == 0
    assert found == pytest.approx(shift, abs=0.3e-12)


def test_tdc_offset_needs_readings_inside_the_line():
    spacing = 6e-12 * (np.arange(1, 17) - 8.5)
    with pytest.raises(ValueError):
        agreement.tdc_offset([60e-12, 70e-12, -80e-12], [16, 16, 0], spacing)
    with pytest.raises(ValueError):
        agreement.tdc_offset([0.0, 1e-12], [8, 9], spacing[::-1])
