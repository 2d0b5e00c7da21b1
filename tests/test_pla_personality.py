"""PLA personality and evaluator tests"""

import dataclasses
from pathlib import Path

import pytest

from uplatile import pla
from uplatile.pla import PersonalityError
from uplatile.pla.personality import Cube

CASES = Path(__file__).resolve().parent / "cases"
WAKE = CASES / "wake_4x6x3.pla"
REFUSALS = CASES / "pla"

# Refusal files, each with the line that must be named and a part of the message
REFUSED = {
    "empty": (1, "empty personality file"),
    "comments_only": (3, "empty personality file"),
    "input_one_too_many": (10, "'11-10' has 5 characters, but .i 4 needs 4"),
    "input_one_too_few": (10, "'11-' has 3 characters, but .i 4 needs 4"),
    "output_one_too_many": (11, "'0010' has 4 characters, but .o 3 needs 3"),
    "output_one_too_few": (11, "'01' has 2 characters, but .o 3 needs 3"),
    "input_character_2": (9, "'2' at column 3"),
    "input_character_tilde": (9, "'~' at column 3"),
    "output_character_x": (8, "'x' at column 2"),
    "not_ascii": (8, "byte 0xc2 is not ASCII"),
    "one_field": (10, "cube row has 1 field,"),
    "three_fields": (10, "cube row has 3 fields"),
    "p_one_more": (6, ".p 7 declares 7 products, but the file has 6 cube rows"),
    "p_one_fewer": (6, ".p 5 declares 5 products, but the file has 6 cube rows"),
    "p_negative": (6, ".p -6 is not a whole number"),
    "p_not_integer": (6, ".p six is not a whole number"),
    "no_i": (5, "cube row before any .i"),
    "no_o": (5, "cube row before any .o"),
    "cube_before_i": (3, "cube row before any .i"),
    "cube_before_o": (3, "cube row before any .o"),
    "i_not_integer": (2, ".i four is not a positive whole number"),
    "i_zero": (2, ".i 0 is not a positive whole number"),
    "o_negative": (3, ".o -3 is not a positive whole number"),
    "i_two_values": (2, ".i takes 1 value, not 2"),
    "type_fr": (7, ".type fr is not supported"),
    "ilb_one_more": (4, ".ilb gives 5 names, but .i 4 needs 4"),
    "ilb_one_fewer": (4, ".ilb gives 3 names, but .i 4 needs 4"),
    "ob_one_more": (5, ".ob gives 4 names, but .o 3 needs 3"),
    "ob_one_fewer": (5, ".ob gives 2 names, but .o 3 needs 3"),
    "ilb_before_i": (2, ".ilb before .i"),
    "name_repeated": (5, "name tap is given twice"),
    "repeated_i": (4, ".i repeats line 2"),
    "repeated_p": (7, ".p repeats line 6"),
    "repeated_ob": (7, ".ob repeats line 5"),
    "unknown_phase": (7, "unknown directive .phase"),
    "unknown_kiss": (7, "unknown directive .kiss"),
    "directive_after_cubes": (13, ".type after the first cube row on line 7"),
    "text_after_end": (14, "text after .e on line 13"),
    "no_end": (12, "no .e at the end of the file"),
    "no_cubes": (5, "no cube rows in the file"),
}

# Files one step past a limit of the first case: the changed line, what it counts, and the step
LIMITS = {
    "input_one_too_many": ("input characters", 1),
    "input_one_too_few": ("input characters", -1),
    "output_one_too_many": ("output characters", 1),
    "output_one_too_few": ("output characters", -1),
    "p_one_more": (".p", 1),
    "p_one_fewer": (".p", -1),
    "ilb_one_more": (".ilb names", 1),
    "ilb_one_fewer": (".ilb names", -1),
    "ob_one_more": (".ob names", 1),
    "ob_one_fewer": (".ob names", -1),
}

# Outputs of the first case worked by hand, inputs (motion, tilt, tap, timer) and outputs (wake, alert, log)
HAND_WORKED = {
    (0, 0, 0, 0): (0, 0, 0),  # no cube is true
    (0, 0, 1, 0): (1, 0, 0),  # tap before the timer, cube 5
    (0, 0, 1, 1): (0, 0, 0),  # tap after the timer drives nothing
    (0, 1, 0, 1): (1, 0, 0),  # cube 2, whose alert is the don't-care and must stay 0
    (0, 1, 1, 0): (1, 1, 0),  # cubes 1 and 5
    (1, 0, 0, 1): (0, 0, 1),  # cube 4, the only product of log
    (1, 1, 0, 1): (0, 1, 0),  # cube 3
    (1, 1, 1, 1): (1, 1, 0),  # cubes 1 and 3
}

PAIRS = {(True, True), (True, False), (False, True), (False, False)}


# Helpers

def refusal(path):
    with pytest.raises(PersonalityError) as caught:
        pla.read(path)
    message = str(caught.value)
    print(f"  refused: {message}")
    return message


def write(tmp_path, text, name="case.pla"):
    path = tmp_path / name
    path.write_bytes(text.encode("ascii"))
    return path


def content_lines(path):
    """The lines of a file without comments and without .type."""
    return [line for line in path.read_text().splitlines() if not line.startswith("#") and not line.startswith(".type")]


def measure(line, counted):
    """The count that a limit file changes on one of its lines."""
    words = line.split()
    if counted == "input characters":
        return len(words[0])
    if counted == "output characters":
        return len(words[1])
    if counted == ".p":
        return int(words[1])
    return len(words) - 1


def planes(personality):
    """The AND and OR planes as the assembler draws them, True where a crosspoint is placed.

    AND rows from the top are lit_t0, lit_c0, lit_t1, lit_c1, and so on. A `1` places its crosspoint on lit_c, a `0` on
    lit_t. OR rows from the top are the outputs. Columns are the products in file order."""
    and_plane = [[False] * personality.products for _ in range(2 * personality.inputs)]
    or_plane = [[False] * personality.products for _ in range(personality.outputs)]
    for column, cube in enumerate(personality.cubes):
        for index, literal in enumerate(cube.inputs):
            if literal == "0":
                and_plane[2 * index][column] = True
            elif literal == "1":
                and_plane[2 * index + 1][column] = True
        for output in range(personality.outputs):
            or_plane[output][column] = personality.drives(cube, output)
    return and_plane, or_plane


def neighbour_pairs(plane):
    """(side by side, one above the other): the ordered pairs of neighbouring crosspoints present in a plane."""
    side = {(row[column], row[column + 1]) for row in plane for column in range(len(row) - 1)}
    above = {(plane[row][column], plane[row + 1][column]) for row in range(len(plane) - 1) for column in range(len(plane[0]))}
    return side, above


def pair_names(pairs):
    return sorted(f"{'present' if first else 'empty'}-{'present' if second else 'empty'}" for first, second in pairs)


def cube_true(personality, cube, vector):
    """Whether a cube is true for a vector, read through the evaluator with the cube alone driving every output."""
    alone = dataclasses.replace(personality, cubes=(Cube(cube.inputs, "1" * personality.outputs, cube.line),))
    return pla.evaluate(alone, vector)[0] == 1


# The first case

def test_wake_case_reads():
    print(f"reading {WAKE.name}")
    wake = pla.read(WAKE)
    assert wake.name == "wake_4x6x3"
    assert wake.path == WAKE
    assert (wake.inputs, wake.products, wake.outputs) == (4, 6, 3)
    assert wake.declared_products == 6
    assert wake.input_names == ("motion", "tilt", "tap", "timer")
    assert wake.output_names == ("wake", "alert", "log")
    assert [cube.line for cube in wake.cubes] == [8, 9, 10, 11, 12, 13]
    assert wake.cubes[2] == Cube("01-1", "1-0", 10)


def test_wake_case_says_it_is_a_project_case():
    print(f"checking the comment line of {WAKE.name}")
    comments = [line for line in WAKE.read_text().splitlines() if line.startswith("#")]
    assert len(comments) == 1
    assert "project case" in comments[0].lower()


def test_wake_case_literals():
    print("checking the first case for true and complement literals, an input don't-care and a literal in every cube")
    wake = pla.read(WAKE)
    literals = "".join(cube.inputs for cube in wake.cubes)
    assert "1" in literals and "0" in literals and "-" in literals
    for cube in wake.cubes:
        print(f"  cube {cube.inputs} {cube.outputs}")
        assert set(cube.inputs) != {"-"}


def test_wake_case_outputs():
    print("checking the first case for an output don't-care, a shared product and an output with one product")
    wake = pla.read(WAKE)
    assert any("-" in cube.outputs for cube in wake.cubes)
    driven = [sum(wake.drives(cube, output) for output in range(wake.outputs)) for cube in wake.cubes]
    print(f"  outputs driven by each product: {driven}")
    assert max(driven) >= 2
    per_output = [sum(wake.drives(cube, output) for cube in wake.cubes) for output in range(wake.outputs)]
    print(f"  products of each output: {dict(zip(wake.output_names, per_output))}")
    assert min(per_output) >= 1
    assert 1 in per_output


def test_wake_case_products_and_outputs_toggle():
    print("checking that every product and every output of the first case is 1 for some vectors and 0 for others")
    wake = pla.read(WAKE)
    every = list(pla.vectors(wake.inputs))
    for index, cube in enumerate(wake.cubes):
        true = sum(cube_true(wake, cube, vector) for vector in every)
        print(f"  product {index} ({cube.inputs}) is true for {true} of {len(every)} vectors")
        assert 0 < true < len(every)
    results = [pla.evaluate(wake, vector) for vector in every]
    for output, name in enumerate(wake.output_names):
        ones = sum(result[output] for result in results)
        print(f"  output {name} is 1 for {ones} of {len(every)} vectors")
        assert 0 < ones < len(every)


def test_wake_case_has_every_neighbour_pair():
    print("checking that every ordered pair of neighbouring crosspoint variants occurs in both planes of the first case")
    and_plane, or_plane = planes(pla.read(WAKE))
    assert len(and_plane) == 8 and len(or_plane) == 3
    assert all(len(row) == 6 for row in and_plane + or_plane)
    for name, plane in (("AND", and_plane), ("OR", or_plane)):
        side, above = neighbour_pairs(plane)
        print(f"  {name} side by side: {pair_names(side)}")
        print(f"  {name} one above the other: {pair_names(above)}")
        assert side == PAIRS
        assert above == PAIRS


def test_neighbour_pairs_find_a_missing_pair():
    print("checking that the pair check sees a plane that lacks pairs")
    plane = [[True, True, False], [True, False, False]]
    side, above = neighbour_pairs(plane)
    assert side == {(True, True), (True, False), (False, False)}
    assert above == {(True, True), (True, False), (False, False)}
    assert side != PAIRS and above != PAIRS


def test_planes_follow_the_literal_rows():
    print("checking that a 1 lights lit_c, a 0 lights lit_t and a don't-care lights neither")
    and_plane, or_plane = planes(pla.read(WAKE))

    # Take cube 0, 1--0 100
    assert [and_plane[row][0] for row in range(8)] == [False, True, False, False, False, False, True, False]
    assert [or_plane[row][0] for row in range(3)] == [True, False, False]

    # Take cube 2, whose alert is the don't-care
    assert [or_plane[row][2] for row in range(3)] == [True, False, False]


# Limits

@pytest.mark.parametrize("name", sorted(LIMITS))
def test_limit_file_is_one_step_past(name):
    counted, step = LIMITS[name]
    print(f"checking that {name}.pla differs from the first case by {step:+d} in its {counted} alone")
    wake_lines = content_lines(WAKE)
    changed_lines = content_lines(REFUSALS / f"{name}.pla")
    assert len(changed_lines) == len(wake_lines)
    differing = [(wake, changed) for wake, changed in zip(wake_lines, changed_lines) if wake != changed]
    assert len(differing) == 1
    wake, changed = differing[0]
    print(f"  '{wake}' became '{changed}'")
    assert measure(changed, counted) - measure(wake, counted) == step


def test_limits_accept_the_exact_counts():
    print("checking that the first case, which each limit file was cut from, has the exact counts and reads")
    wake = pla.read(WAKE)
    assert all(len(cube.inputs) == wake.inputs and len(cube.outputs) == wake.outputs for cube in wake.cubes)
    assert wake.declared_products == wake.products
    assert len(wake.input_names) == wake.inputs and len(wake.output_names) == wake.outputs


# Refusals

def test_every_refusal_file_is_listed():
    print(f"matching the files in {REFUSALS} with the refusal table")
    files = sorted(path.stem for path in REFUSALS.glob("*.pla"))
    assert files == sorted(REFUSED)
    assert sorted(path.name for path in REFUSALS.iterdir()) == sorted(f"{name}.pla" for name in REFUSED)


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused_with_line(name):
    line, fragment = REFUSED[name]
    path = REFUSALS / f"{name}.pla"
    print(f"reading {path.name}, which must be refused at line {line}")
    message = refusal(path)
    assert message.startswith(f"{path}:{line}: ")
    assert fragment in message


def test_missing_file_refused(tmp_path):
    print("reading a personality file that does not exist")
    path = tmp_path / "absent.pla"
    message = refusal(path)
    assert message.startswith(f"{path}:1: ")


def test_personality_error_is_a_value_error():
    print("checking that PersonalityError is a ValueError")
    assert issubclass(PersonalityError, ValueError)


@pytest.mark.parametrize("text, line, fragment", [
    (".i 2\n.o 1\n.type f\n11 1\n.e\n", 3, ".type f is not supported"),
    (".i 2\n.o 1\n.type\n11 1\n.e\n", 3, ".type takes 1 value, not 0"),
    (".i 2\n.o 1\n.ob out0 out1\n11 1\n.e\n", 3, ".ob gives 2 names"),
    (".i 2\n.o 1\n.ob in0\n11 1\n.e\n", 3, "name in0 is given twice"),
    (".i 2\n.o 1\n11 1\n.e 1\n", 4, ".e takes 0 values, not 1"),
    (".i 2\n.o 1\n11 1\n.e\n# after the end\n", 5, "text after .e on line 4"),
    (".i 2\n.o 1\n11 1\n.end\n.e\n", 5, "text after .end on line 4"),
    (".i 2\n.o 1\n11 1 # driven\n.e\n", 3, "cube row has 4 fields"),
    (".i 2\n.o 1\n11|1\n.e\n", 3, "cube row has 1 field"),
    (".i 2\n.o 1\n.I 2\n11 1\n.e\n", 3, "unknown directive .I"),
    (".i 2\n.o 1\r11 1\n.e\n", 2, "is not printable ASCII"),
    (".i 2\n.o 1\n.p 1\n.e\n", 4, "no cube rows in the file"),
    (".o 1\n.e\n", 2, "no .i in the file"),
    (".i +2\n.o 1\n11 1\n.e\n", 1, ".i +2 is not a positive whole number"),
], ids=["type_f", "type_without_value", "ob_one_more_than_one", "output_named_as_default_input", "e_with_value",
        "comment_after_end", "e_after_end", "trailing_comment", "bar_separator", "upper_case_directive", "lone_cr",
        "directives_only", "no_i_no_cubes", "i_with_sign"])
def test_further_refusals(tmp_path, text, line, fragment):
    path = write(tmp_path, text)
    print(f"reading {text!r}, which must be refused at line {line}")
    message = refusal(path)
    assert message.startswith(f"{path}:{line}: ")
    assert fragment in message


# Accepted forms

def test_missing_p_counts_rows(tmp_path):
    print("reading a file without .p")
    personality = pla.read(write(tmp_path, ".i 2\n.o 1\n1- 1\n-1 1\n01 0\n.e\n"))
    assert personality.declared_products is None
    assert personality.products == 3


def test_default_names(tmp_path):
    print("reading a file without .ilb and .ob")
    personality = pla.read(write(tmp_path, ".i 3\n.o 2\n1-0 10\n.e\n"))
    assert personality.input_names == ("in0", "in1", "in2")
    assert personality.output_names == ("out0", "out1")


def test_layout_freedom(tmp_path):
    print("reading tabs, CR LF endings, indented lines, comments between rows, .end and blank lines after it")
    text = "# a comment\r\n\r\n.i 2\r\n\t.o   2\r\n.type fd\r\n1-\t\t10\r\n# between rows\r\n  -1  01\r\n.end\r\n\r\n"
    personality = pla.read(write(tmp_path, text))
    assert personality.cubes == (Cube("1-", "10", 6), Cube("-1", "01", 8))


def test_wasteful_cubes_accepted(tmp_path):
    print("reading a repeated cube, a cube that drives nothing and a cube with no literal")
    personality = pla.read(write(tmp_path, ".i 2\n.o 1\n.p 4\n1- 1\n1- 1\n01 0\n-- 1\n.e\n"))
    assert personality.products == 4
    assert pla.evaluate(personality, (0, 0)) == (1,)


def test_drives_only_for_one(tmp_path):
    print("checking that only 1 drives an output, and that 0, ~ and - do not")
    personality = pla.read(write(tmp_path, ".i 1\n.o 4\n1 10~-\n.e\n"))
    cube = personality.cubes[0]
    assert [personality.drives(cube, output) for output in range(4)] == [True, False, False, False]
    assert [personality.drives(0, output) for output in range(4)] == [True, False, False, False]
    assert pla.evaluate(personality, (1,)) == (1, 0, 0, 0)
    with pytest.raises(IndexError):
        personality.drives(cube, 4)


def test_personality_is_frozen():
    print("checking that a personality can't be changed")
    wake = pla.read(WAKE)
    with pytest.raises(dataclasses.FrozenInstanceError):
        wake.inputs = 5


# Evaluator

@pytest.mark.parametrize("vector", sorted(HAND_WORKED))
def test_evaluate_hand_worked(vector):
    expected = HAND_WORKED[vector]
    print(f"evaluating the first case at motion, tilt, tap, timer = {vector}, expecting wake, alert, log = {expected}")
    assert pla.evaluate(pla.read(WAKE), vector) == expected


def test_evaluate_output_dont_care_does_not_drive():
    print("checking that the first case's output don't-care changes alert if it were taken as 1")
    wake = pla.read(WAKE)
    assert pla.evaluate(wake, (0, 1, 0, 1))[1] == 0
    taken = tuple(Cube(cube.inputs, cube.outputs.replace("-", "1"), cube.line) for cube in wake.cubes)
    assert pla.evaluate(dataclasses.replace(wake, cubes=taken), (0, 1, 0, 1))[1] == 1


def test_evaluate_returns_integers():
    print("checking that the evaluator returns a tuple of int 0 and 1")
    result = pla.evaluate(pla.read(WAKE), [1, 1, 1, 1])
    assert isinstance(result, tuple)
    assert all(type(value) is int for value in result)


@pytest.mark.parametrize("values", [(0, 1, 0), (0, 1, 0, 1, 0), (), (0, 2, 0, 1), (0, -1, 0, 1), (0, "1", 0, 1),
                                    (0, 1.0, 0, 1), (0, None, 0, 1)],
                         ids=["three", "five", "none", "two", "minus_one", "text", "float", "None"])
def test_evaluate_refuses_bad_vectors(values):
    print(f"evaluating the first case at {values!r}, which must be refused")
    with pytest.raises(ValueError) as caught:
        pla.evaluate(pla.read(WAKE), values)
    print(f"  refused: {caught.value}")


def test_vectors_order():
    print("listing the vectors of three inputs, input 0 most significant")
    assert list(pla.vectors(3)) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1),
                                    (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)]


def test_vector_k_is_binary_k():
    print("checking that vector k of four inputs is the binary of k")
    every = list(pla.vectors(4))
    assert len(every) == 16
    for k, vector in enumerate(every):
        assert int("".join(str(value) for value in vector), 2) == k
    assert every[0] == (0, 0, 0, 0) and every[-1] == (1, 1, 1, 1)


def test_vectors_edges():
    print("listing the vectors of no input, and refusing a negative count")
    assert list(pla.vectors(0)) == [()]
    with pytest.raises(ValueError):
        pla.vectors(-1)
    with pytest.raises(ValueError):
        pla.vectors(2.0)
