Inputs of tests/test_offset_budget.py. The .lib files are small model texts of the project's own, each with one fault that the kit readers must refuse. sensitivity_case.cir prints the figures of a sensitivity run from a CR-RC network, and the tests garble or drop one of its lines.
