from palmic import ngspice

CONVERGED = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"


def test_gmin_stepping_that_recovers_is_kept():
    assert ngspice.problems(CONVERGED) == []


def test_fallen_back_operating_point_voids_the_run():
    log = CONVERGED.replace("True gmin stepping completed", "True gmin stepping failed") + \
        "Warning: source stepping failed\n"
    assert len(ngspice.problems(log)) == 1


def test_cosim_warning_voids_the_run():
    log = "Instance: aseq   Message: WARNING: output scheduled with impossible delay (-1.9e-08) at 2e-08/0.\n"
    assert len(ngspice.problems(log)) == 1


def test_error_voids_the_run_but_a_figure_named_error_does_not():
    assert len(ngspice.problems("Error: unknown subckt: x1\n")) == 1
    assert ngspice.problems("error = 0.25\n") == []
