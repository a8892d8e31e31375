"""Static CMOS twin"""

from .dvl.emit import Namer, Transistor, nmos_gate


class CoverError(Exception):
    """A truth table with no sum-of-products cover to build."""


def read_table(table):
    """Return the input count and the ones of a truth table.

    Index m of the table has the first input as its most significant bit.
    """

    # check the length
    size = len(table)
    if size < 1 or size & (size - 1):
        raise CoverError(f"truth table of length {size} is not a power of two")
    count = size.bit_length() - 1

    # find the ones
    ones = [minterm for minterm, value in enumerate(table) if value]
    if not ones:
        raise CoverError("truth table is constant 0")
    if len(ones) == size:
        raise CoverError("truth table is constant 1")
    return count, ones


def product_of(care, value, count):
    """Turn an implicant's care and value bits into a product of literals."""
    return tuple((index, bool(value >> (count - 1 - index) & 1))
                 for index in range(count) if care >> (count - 1 - index) & 1)


def prime_implicants(table):
    """Return every prime implicant of the ones of a truth table.

    Primes come as products, fewest literals first, then in literal order.
    """
    count, ones = read_table(table)
    full = (1 << count) - 1

    # merge pairs that differ in one cared bit, level by level
    level = {(full, minterm) for minterm in ones}
    primes = set()
    while level:
        merged = set()
        used = set()
        for care, value in level:
            for shift in range(count):
                bit = 1 << shift
                if not care & bit or value & bit:
                    continue
                partner = (care, value | bit)
                if partner in level:
                    merged.add((care & ~bit, value))
                    used.add((care, value))
                    used.add(partner)
        primes |= level - used
        level = merged

    # order the products
    products = [product_of(care, value, count) for care, value in primes]
    return sorted(products, key=lambda product: (len(product), product))


def cover_cost(cover, complemented_available=frozenset()):
    """Return the device count of a cover in static CMOS.

    Each literal is one nMOS and one pMOS. Each input used complemented
    needs an inverter of two devices, once, unless the cell already has it.
    """

    # count the series devices
    literals = sum(len(product) for product in cover)

    # count the inverters
    inverted = {index for product in cover for index, polarity in product if not polarity}
    return 2 * literals + 2 * len(inverted - set(complemented_available))


def minimal_cover(table, complemented_available=frozenset()):
    """Return the exact minimum-cost cover of the ones of a truth table by primes.

    Ties on cost go to fewer products, then to the smallest sorted tuple of
    products. The result is that sorted tuple. Every prime cover complements
    the same inputs, those in which the function is not positive unate, so
    the inverters already available lower the cost but never change the cover.
    """
    count, ones = read_table(table)
    primes = prime_implicants(table)
    available = sum(1 << index for index in complemented_available)

    # tabulate each prime's ones and inverted inputs
    covers = []
    inverters = []
    for product in primes:
        mask = 0
        for position, minterm in enumerate(ones):
            if all(bool(minterm >> (count - 1 - index) & 1) == polarity for index, polarity in product):
                mask |= 1 << position
        covers.append(mask)
        inverters.append(sum(1 << index for index, polarity in product if not polarity))

    # list the primes over each minterm
    covering = [[prime for prime in range(len(primes)) if covers[prime] >> position & 1]
                for position in range(len(ones))]
    every = (1 << len(ones)) - 1
    best = None

    def search(chosen, covered, literals, inverted, excluded):
        """Extend a partial cover, skipping primes that earlier branches took."""
        nonlocal best
        cost = 2 * literals + 2 * (inverted & ~available).bit_count()

        # keep a complete cover that beats the best
        if covered == every:
            key = (cost, len(chosen), tuple(sorted(primes[prime] for prime in chosen)))
            if best is None or key < best:
                best = key
            return

        # list the open primes of each uncovered minterm
        open_primes = []
        for position in range(len(ones)):
            if covered >> position & 1:
                continue
            candidates = [prime for prime in covering[position] if not excluded >> prime & 1]
            if not candidates:
                return
            open_primes.append(candidates)
        open_primes.sort(key=len)

        # bound the cost and size still to come
        # Minterms that share no open prime need one product each, so their
        # cheapest primes bound the literals still to come. Inverters are left out.
        bound = cost
        size = len(chosen)
        taken = 0
        for candidates in open_primes:
            mask = sum(1 << prime for prime in candidates)
            if not taken & mask:
                taken |= mask
                bound += 2 * min(len(primes[prime]) for prime in candidates)
                size += 1

        # prune on cost, then on size
        if best is not None and (bound, size) > best[:2]:
            return

        # prune a tie on order
        # A tie holds at best the chosen primes and the smallest open ones.
        # Prune it when even that does not sort before the best, as
        # symmetric functions have many tied covers.
        if best is not None and (bound, size) == best[:2]:
            pool = sorted({primes[prime] for candidates in open_primes for prime in candidates})
            least = tuple(sorted([primes[prime] for prime in chosen] + pool[:size - len(chosen)]))
            if least >= best[2]:
                return

        # branch on the most constrained minterm, cheapest prime first
        # Each branch excludes the primes of the branches before it, so no
        # set of primes is searched twice.
        fewest = open_primes[0]
        fewest.sort(key=lambda prime: (len(primes[prime]), primes[prime]))
        for order, prime in enumerate(fewest):
            search(chosen + [prime], covered | covers[prime], literals + len(primes[prime]),
                   inverted | inverters[prime], excluded | sum(1 << earlier for earlier in fewest[:order]))

    # search from the empty cover
    search([], 0, 0, 0, 0)
    return best[2]


def emit(products, inputs, node, sizes):
    """Return the devices of a static complex gate whose pull-down conducts for the products.

    Each product is an nMOS series from the node to VSS. The pull-up is a
    series of parallel pMOS groups, one group per product, from the node to
    VDD, so it conducts when every product is false. Complemented literals
    come from the input inverters. Series counts give the ratios.
    """
    namer = Namer(node)
    devices = []

    # pull-down, one nMOS series per product
    for product in products:
        gates = [nmos_gate(inputs, literal) for literal in product]
        drain = node
        for position, gate in enumerate(gates):
            source = "VSS" if position == len(gates) - 1 else namer.next()
            device = Transistor("n", drain, gate, source, len(gates), "nmos", "pull-down")
            device.width = sizes.branch_width("n", "nmos", len(gates))
            devices.append(device)
            drain = source

    # pull-up, parallel groups in series
    drain = node
    for position, product in enumerate(products):
        source = "VDD" if position == len(products) - 1 else namer.next()
        for literal in product:
            device = Transistor("p", drain, nmos_gate(inputs, literal), source, len(products), "pmos", "pull-up")
            device.width = sizes.branch_width("p", "pmos", len(products))
            devices.append(device)
        drain = source
    return devices
