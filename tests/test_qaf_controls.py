from vmps import bench


def test_coil_lines_of_a_corner_header_are_kept():
    header = ".temp 125\n.param vdd=1.7\n.param coil_l_scale=0.95\n.param coil_pin_c=1.1e-13\n"
    assert bench.coil_params(header) == ".param coil_l_scale=0.95\n.param coil_pin_c=1.1e-13\n"
    assert bench.coil_params(".temp 27\n.param vdd=1.8\n") == ""


def test_coil_lines_ignore_other_parameters():
    assert bench.coil_params(".param coilx=1\n.param vdd=1.8\n* .param coil_l_scale=2\n") == ""
