"""Static CMOS cover tests"""

import itertools
import random
import time

import pytest

from exvalo.cmos import CoverError, cover_cost, minimal_cover, prime_implicants

A, B, C, D = 0, 1, 2, 3


def table_of(number, count):
    """Return the truth table whose minterm 0 is the top bit of a number."""
    size = 1 << count
    return tuple(bool(number >> (size - 1 - minterm) & 1) for minterm in range(size))


def holds(product, minterm, count):
    """Return whether a product is true at a minterm."""
    return all(bool(minterm >> (count - 1 - index) & 1) == polarity for index, polarity in product)


def table_of_cover(cover, count):
    """Return the truth table of a sum of products."""
    return tuple(any(holds(product, minterm, count) for product in cover) for minterm in range(1 << count))


def brute_primes(table, count):
    """Return the primes by trying every product."""
    ones = {minterm for minterm, value in enumerate(table) if value}
    implicants = []
    for choice in itertools.product((None, False, True), repeat=count):
        product = tuple((index, polarity) for index, polarity in enumerate(choice) if polarity is not None)
        if product and all(minterm in ones for minterm in range(1 << count) if holds(product, minterm, count)):
            implicants.append(set(product))
    return {tuple(sorted(product)) for product in implicants
            if not any(other < product for other in implicants)}


def brute_cost(table, count, available=frozenset()):
    """Return the least cost over every subset of primes that covers the ones."""
    primes = prime_implicants(table)
    ones = [minterm for minterm, value in enumerate(table) if value]
    masks = [sum(1 << position for position, minterm in enumerate(ones) if holds(product, minterm, count))
             for product in primes]
    every = (1 << len(ones)) - 1
    best = None
    for subset in range(1, 1 << len(primes)):
        chosen = [prime for prime in range(len(primes)) if subset >> prime & 1]
        covered = 0
        for prime in chosen:
            covered |= masks[prime]
        if covered == every:
            cost = cover_cost([primes[prime] for prime in chosen], available)
            best = cost if best is None else min(best, cost)
    return best


def four_input_sample():
    """Return 40 fixed four-input functions, none constant."""
    return random.Random(4).sample(range(1, 0xFFFF), 40)


def test_primes_match_brute_force():
    """Quine-McCluskey primes equal the primes found by trying every product."""
    numbers = [(number, 3) for number in range(1, 255)] + [(number, 4) for number in four_input_sample()]
    for number, count in numbers:
        table = table_of(number, count)
        assert set(prime_implicants(table)) == brute_primes(table, count), f"{count} inputs, {number:#x}"


def test_three_inputs_match_brute_force():
    """Every three-input function gets the brute-force minimum cost."""
    for number in range(1, 255):
        table = table_of(number, 3)
        cover = minimal_cover(table)
        assert table_of_cover(cover, 3) == table, f"{number:#04x}"
        assert cover_cost(cover) == brute_cost(table, 3), f"{number:#04x}"


def test_four_inputs_match_brute_force():
    """A fixed sample of four-input functions gets the brute-force minimum cost."""
    for number in four_input_sample():
        table = table_of(number, 4)
        cover = minimal_cover(table)
        assert table_of_cover(cover, 4) == table, f"{number:#06x}"
        assert cover_cost(cover) == brute_cost(table, 4), f"{number:#06x}"


def test_available_inverters_match_brute_force():
    """Every three-input function gets the brute-force minimum cost with inverters available."""
    for number in range(1, 255):
        table = table_of(number, 3)
        for available in (frozenset({A}), frozenset({B, C})):
            assert cover_cost(minimal_cover(table, available), available) == brute_cost(table, 3, available)


def test_three_inputs_are_fast():
    """All 256 three-input functions take under 2 s."""
    start = time.perf_counter()
    for number in range(256):
        try:
            minimal_cover(table_of(number, 3))
        except CoverError:
            assert number in (0, 255)
    assert time.perf_counter() - start < 2.0


def test_and2():
    """A & B is one product of two true literals."""
    assert minimal_cover((False, False, False, True)) == (((A, True), (B, True)),)


def test_xor2():
    """XOR of two inputs is two products of two literals."""
    cover = minimal_cover((False, True, True, False))
    assert cover == (((A, False), (B, True)), ((A, True), (B, False)))
    assert cover_cost(cover) == 12


def test_majority():
    """Majority of three is three two-literal products, 12 devices."""
    cover = minimal_cover((False, False, False, True, False, True, True, True))
    assert cover == (((A, True), (B, True)), ((A, True), (C, True)), ((B, True), (C, True)))
    assert cover_cost(cover) == 12


def test_nand_or_and3_and_its_complement():
    """~(B&C) | (A&B&C) is A | ~B | ~C, and its complement is ~A&B&C."""

    # rows ABC = 000 to 111; only 011 is false
    table = (True, True, True, False, True, True, True, True)
    cover = minimal_cover(table)
    assert cover == (((A, True),), ((B, False),), ((C, False),))
    assert cover_cost(cover) == 10

    # complement
    complement = tuple(not value for value in table)
    assert minimal_cover(complement) == (((A, False), (B, True), (C, True)),)
    assert cover_cost(minimal_cover(complement)) == 8


def test_available_inverter_saves_two_devices():
    """An inverter the cell already has takes 2 devices off ~A & B."""
    table = (False, True, False, False)
    cover = minimal_cover(table)
    assert cover == (((A, False), (B, True)),)
    assert cover_cost(cover) == 6
    assert minimal_cover(table, {A}) == cover
    assert cover_cost(cover, {A}) == 4


def test_available_inverters_never_change_the_cover():
    """Every three-input cover stays the same whatever inverters are available."""
    for number in range(1, 255):
        table = table_of(number, 3)
        cover = minimal_cover(table)
        inverted = {index for product in cover for index, polarity in product if not polarity}
        for size in range(4):
            for available in itertools.combinations((A, B, C), size):
                assert minimal_cover(table, available) == cover
                assert cover_cost(cover, available) == cover_cost(cover) - 2 * len(inverted & set(available))


@pytest.mark.parametrize("cheaper, dearer", [
    # A~B~D + AB~C + BCD, which sorts first
    ((((A, True), (B, False), (D, False)), ((A, True), (B, True), (C, False)), ((B, True), (C, True), (D, True))),
     (((A, True), (B, False), (D, False)), ((A, True), (B, True), (D, True)), ((A, True), (C, False), (D, False)),
      ((B, True), (C, True), (D, True)))),
    # A~B~C + AB~D + BCD, which sorts last
    ((((A, True), (B, False), (C, False)), ((A, True), (B, True), (D, False)), ((B, True), (C, True), (D, True))),
     (((A, True), (B, False), (C, False)), ((A, True), (B, True), (C, True)), ((A, True), (C, False), (D, False)),
      ((B, True), (C, True), (D, True)))),
])
def test_cheaper_of_two_covers_wins_in_either_order(cheaper, dearer):
    """Of the only two irredundant covers, the cheaper wins wherever it sorts."""
    table = table_of_cover(cheaper, 4)
    assert table_of_cover(dearer, 4) == table
    assert cover_cost(cheaper) == 24 and cover_cost(dearer) == 30
    assert minimal_cover(table) == cheaper
    assert minimal_cover(table, {B, C, D}) == cheaper
    assert cover_cost(cheaper, {B, C, D}) == 18


def test_tie_goes_to_the_smallest_sorted_cover():
    """Not-all-equal of three has two 18-device covers; the smaller sorted one wins."""
    table = (False, True, True, True, True, True, True, False)
    other = (((A, False), (C, True)), ((A, True), (B, False)), ((B, True), (C, False)))
    cover = minimal_cover(table)
    assert cover == (((A, False), (B, True)), ((A, True), (C, False)), ((B, False), (C, True)))
    assert table_of_cover(other, 3) == table
    assert cover_cost(cover) == cover_cost(other) == 18
    assert cover < other


@pytest.mark.parametrize("table, message", [
    ((False,) * 8, "constant 0"),
    ((True,) * 4, "constant 1"),
    ((True, False, True), "not a power of two"),
])
def test_bad_table_fails(table, message):
    """Constant tables and a length that is no power of two have no cover."""
    with pytest.raises(CoverError, match=message):
        minimal_cover(table)
