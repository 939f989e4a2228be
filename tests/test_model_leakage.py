import math

import numpy as np
import pytest

from ferix.model import LoDrive, leak_dbm, port_voltages, transfer_from_runs


def test_drive_parts():
    drive = LoDrive(0.25 + 0.01j, -0.23 + 0.01j)
    assert drive.differential == pytest.approx(0.48)
    assert drive.common_mode == pytest.approx(0.01 + 0.01j)


def test_leak_through_a_known_attenuation():
    # 0.2 V a gate through 1/1000 to each half is 0.2 mV, 2 * (0.2 mV)^2 / 100 ohm = 0.8 nW
    drive = LoDrive(0.2, -0.2)
    transfer = np.diag([1e-3, 1e-3])
    assert leak_dbm(drive, transfer) == pytest.approx(10 * math.log10(0.8e-9 / 1e-3), abs=1e-9)
    assert leak_dbm(drive, transfer) == pytest.approx(-60.969, abs=1e-3)


def test_common_mode_through_a_known_attenuation():
    # 10 mV common mode on both gates, each half takes 1/100 of each gate: 0.2 mV a half
    drive = LoDrive(0.01 + 0.3, 0.01 - 0.3)
    transfer = np.full((2, 2), 1e-2)
    assert port_voltages(drive, transfer) == pytest.approx([2e-4, 2e-4])
    assert leak_dbm(drive, transfer) == pytest.approx(-60.969, abs=1e-3)


def test_twice_the_drive_is_6_db():
    transfer = np.array([[1e-3 + 2e-4j, 3e-4], [-2e-4j, 8e-4]])
    drive = LoDrive(0.21 - 0.02j, -0.19 + 0.01j)
    double = LoDrive(2 * drive.gate_p, 2 * drive.gate_n)
    single = leak_dbm(drive, transfer)
    assert leak_dbm(double, transfer) - single == pytest.approx(6.0206, abs=1e-4)
    assert leak_dbm(drive, 2 * transfer) - single == pytest.approx(6.0206, abs=1e-4)


def test_transfer_from_two_runs():
    truth = np.array([[0.02 + 0.01j, 0.021 + 0.011j], [0.022 + 0.009j, 0.02 + 0.012j]])
    gates = np.array([[50.0 - 20.0j, 3.0 + 1.0j], [2.5 + 1.5j, 48.0 - 22.0j]])
    assert transfer_from_runs(gates, truth @ gates) == pytest.approx(truth, rel=1e-12)


def test_transfer_refuses_runs_that_drive_alike():
    gates = np.array([[1.0, 2.0], [1.0, 2.0]])
    with pytest.raises(ValueError):
        transfer_from_runs(gates, np.eye(2))


@pytest.mark.parametrize("gates, port", [
    (np.eye(2), np.eye(3)),
    (np.eye(2)[:1], np.eye(2)),
    (np.array([[1.0, np.nan], [0.0, 1.0]]), np.eye(2)),
    (np.eye(2), np.array([[1.0, 0.0], [np.inf, 1.0]])),
])
def test_transfer_refuses_garbled_runs(gates, port):
    with pytest.raises(ValueError):
        transfer_from_runs(gates, port)


def test_leak_refuses_garbled_input():
    transfer = np.diag([1e-3, 1e-3])
    with pytest.raises(ValueError):
        leak_dbm(LoDrive(complex(np.nan, 0), -0.2), transfer)
    with pytest.raises(ValueError):
        leak_dbm(LoDrive(0.2, -0.2), np.diag([1e-3, np.inf]))
    with pytest.raises(ValueError):
        leak_dbm(LoDrive(0.2, -0.2), np.ones(2))
    with pytest.raises(ValueError):
        leak_dbm(LoDrive(0.2, -0.2), transfer, source_ohm=0.0)
    # nothing at the port means a broken run, not an infinite isolation
    with pytest.raises(ValueError):
        leak_dbm(LoDrive(0.0, 0.0), transfer)
