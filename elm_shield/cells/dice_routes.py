import argparse
import heapq
import importlib
import itertools
import random
import sys

from elm_shield.cells import dice

# NEGOTIATION
# Every round routes the nets in a new order, shuffled from the plan's fixed
# seed. Another seed or growth gives another table, or none within ROUNDS.
GROWTH = 1.1               # present-sharing factor, per round
FIRST_FACTOR = 0.5
LAST_FACTOR = 200.0
ROUNDS = 600

# STEP COSTS
LANE_STEP = 1.0            # Metal1 along a lane
METAL1_UP = 1.6
METAL2_ACROSS = 2.2
METAL2_UP = 1.0
VIA_STEP = 2.5

CONTACT_ROWS = dice.CONTACT_ROWS
SUPPLIES = dice.SUPPLIES
BLOCKED = ""               # owner of a grid point that no net may use on Metal1


class RoutingError(Exception):
    pass


# FIXED METAL1
def fixed_metal1(plan):
    """Net of every grid point whose Metal1 is drawn before routing."""
    owner = {}

    def claim(point, net, what):
        if owner.get(point, net) != net:
            raise RoutingError(f"{what} of {net} at {point[0]} {point[1]} lands on {owner[point]}")
        owner[point] = net

    held = set()
    for strip in plan.strips:
        kind, first, widths, nets, gates, bare = dice.strip_parts(strip)
        row = "N" if kind == "n" else "P"
        for index, net in enumerate(nets):
            if (first + index, row) in held:
                raise RoutingError(f"two strips hold column {first + index} on row {row}")
            held.add((first + index, row))
            if index in bare:
                continue
            owner[(first + index, row)] = net

            # The output strip's two contacts reach the lane beside the contact row.
            if nets[0] == plan.output:
                owner[(first + index, "A" if kind == "n" else "F")] = net
    for contact in plan.contacts():
        claim((contact.column, contact.lane), contact.net, "gate contact")
    for net, point in plan.pins.items():
        claim(point, net, "pin")
    for column, net in plan.jumpers:
        for lane in ("A", "F"):
            claim((column, lane), net, "jumper")
    for row in plan.rows:
        claim((0, row), plan.output, "output strap")

    # A contact on its gate leaves the column on its other side too close to
    # its Metal1 for any other net's.
    for contact in plan.contacts():
        if not contact.on_gate:
            continue
        if abs(contact.gate - contact.column) != 0.5:
            raise RoutingError(f"gate contact of {contact.net} at {contact.column} {contact.lane} is not beside its gate {contact.gate}")
        other = (round(2 * contact.gate - contact.column), contact.lane)
        if owner.get(other, BLOCKED) not in (BLOCKED, contact.net):
            raise RoutingError(f"gate contact of {contact.net} at {contact.column} {contact.lane} is too close to {owner[other]} at {other[0]} {other[1]}")
        owner.setdefault(other, BLOCKED)
    return owner


def terminals(owner, bridges, output, jumpers=()):
    """Groups of points to join for each signal net, a bridge's two drains or a jumper's two ends as one group."""
    nets = {}
    for point, net in owner.items():
        if net not in SUPPLIES and net != output and net != BLOCKED:
            nets.setdefault(net, []).append([(*point, 1)])
    for first, last, row in bridges:
        net = owner.get((first, row))
        if net not in nets or owner.get((last, row)) != net:
            raise RoutingError(f"bridge {first}-{last} on row {row} does not join two drains of one net")
        groups = [group for group in nets[net] if group[0][:2] not in ((first, row), (last, row))]
        nets[net] = groups + [[(first, row, 1), (last, row, 1)]]
    for column, net in jumpers:
        ends = ((column, "A"), (column, "F"))
        groups = [group for group in nets[net] if group[0][:2] not in ends]
        nets[net] = groups + [[(*end, 1) for end in ends]]
    return nets


# ROUTER
class Router:
    """Negotiated-congestion A* over Metal1 (layer 1) and Metal2 (layer 2) on the lane grid."""

    def __init__(self, plan, owner, nets):
        self.plan = plan
        self.owner = owner
        self.nets = nets
        self.rows = list(plan.rows)
        self.lanes = self.rows[1:-1]
        self.index = {row: index for index, row in enumerate(self.rows)}
        self.columns = plan.columns
        self.contacts = {(contact.column, contact.lane) for contact in plan.contacts()}
        self.history = {}
        self.usage = {}
        self.paths = {}

        # Metal2 keeps off the output strap, and off each pin's landing: its
        # column on the landing's lane and the lanes beside it, or its track for
        # a pitch above and below the landing.
        self.no_metal2 = {(0, row) for row in self.rows}
        self.windows = []
        if plan.pin_clearance == "lanes":
            for column, row in plan.pins.values():
                index = self.index[row]
                self.no_metal2 |= {(column, near) for near in self.rows[max(index - 1, 0):index + 2]}
        elif plan.pin_clearance == "track":
            self.windows = list(plan.pin_windows().values())
        else:
            raise RoutingError(f"pin clearance {plan.pin_clearance!r} is neither lanes nor track")

    def metal2_box(self, start, end):
        """The Metal2 that the drawing puts on a grid point or a run between two."""
        x0, x1 = sorted((self.plan.column_x(start[0]), self.plan.column_x(end[0])))
        y0, y1 = sorted((self.plan.row_y(start[1]), self.plan.row_y(end[1])))
        if x0 == x1:
            return (x0 - dice.VIA_PAD_LONG / 2, y0 - dice.METAL2_WIDTH / 2, x1 + dice.VIA_PAD_LONG / 2, y1 + dice.METAL2_WIDTH / 2)
        return (x0 - dice.METAL2_WIDTH / 2, y0 - dice.METAL2_WIDTH / 2, x1 + dice.METAL2_WIDTH / 2, y1 + dice.METAL2_WIDTH / 2)

    def in_window(self, start, end):
        box = self.metal2_box(start, end)
        return any(box[0] < w[2] - 1e-9 and w[0] < box[2] - 1e-9 and box[1] < w[3] - 1e-9 and w[1] < box[3] - 1e-9
                   for w in self.windows)

    def allowed(self, net, node):
        column, row, layer = node
        if not 0 <= column < self.columns:
            return False
        if layer == 2:
            return (column, row) not in self.no_metal2 and not self.in_window((column, row), (column, row))
        owner = self.owner.get((column, row))
        if owner is not None and owner != net:
            return False
        return row not in CONTACT_ROWS or owner == net

    def via_allowed(self, net, column, row):
        if row in CONTACT_ROWS and self.owner.get((column, row)) != net:
            return False
        if row in ("A", "F") and (column, row) in self.contacts:
            return False

        # Lane A lies 0.39 um above the drain row, too close for Metal2 of
        # two nets, so a via there stands only over the net's own drain.
        return row != "A" or not self.plan.drain_row_close() or self.owner.get((column, "N")) == net

    def neighbours(self, net, node):
        column, row, layer = node
        index = self.index[row]
        out = []
        if layer == 1:
            if row in self.lanes:
                out += [((column - 1, row, 1), LANE_STEP), ((column + 1, row, 1), LANE_STEP)]
            for step in (-1, 1):
                if not 0 <= index + step < len(self.rows):
                    continue
                other = self.rows[index + step]
                if other in CONTACT_ROWS or row in CONTACT_ROWS:
                    drain = other if other in CONTACT_ROWS else row
                    if self.owner.get((column, drain)) != net:
                        continue
                out.append(((column, other, 1), METAL1_UP))
        else:
            steps = [((column - 1, row, 2), METAL2_ACROSS), ((column + 1, row, 2), METAL2_ACROSS)]
            for step in (-1, 1):
                if 0 <= index + step < len(self.rows):
                    steps.append(((column, self.rows[index + step], 2), METAL2_UP))
            out += [(step, cost) for step, cost in steps if not self.in_window((column, row), step[:2])]
        if self.via_allowed(net, column, row):
            out.append(((column, row, 3 - layer), VIA_STEP))
        return out

    def node_cost(self, net, node, factor):
        users = self.usage.get(node, set()) - {net}
        base = 1.0 + self.history.get(node, 0.0)

        # Metal2 on rows N and A of one column counts as shared between two nets.
        column, row, layer = node
        if layer == 2 and row in ("N", "A") and self.plan.drain_row_close():
            users = users | (self.usage.get((column, "A" if row == "N" else "N", 2), set()) - {net})
        return base * (1.0 + factor * len(users))

    def route_net(self, net, factor):
        groups = self.nets[net]
        tree = set(groups[0])
        edges = []
        remaining = [set(group) for group in groups[1:]]
        while remaining:
            targets = set().union(*remaining)
            places = [(column, self.index[row]) for column, row, layer in targets]
            distances = {}

            def estimate(node):
                place = (node[0], self.index[node[1]])
                if place not in distances:
                    distances[place] = min(abs(place[0] - column) * 1.0 + abs(place[1] - row) for column, row in places)
                return distances[place]

            # The search starts from the tree in sorted order, because a set of
            # string tuples iterates in another order in every process and ties
            # between equal estimates would then break differently.
            counter = itertools.count()
            frontier = [(estimate(node), next(counter), 0.0, node, None) for node in sorted(tree)]
            heapq.heapify(frontier)
            came = {}
            best = {node: 0.0 for node in tree}
            reached = None
            while frontier:
                total, tie, cost, node, parent = heapq.heappop(frontier)
                if node in came:
                    continue
                came[node] = parent
                if node in targets:
                    reached = node
                    break
                for step_node, step in self.neighbours(net, node):
                    if step_node in came or not self.allowed(net, step_node):
                        continue
                    step_cost = cost + step * self.node_cost(net, step_node, factor)
                    if step_cost < best.get(step_node, float("inf")):
                        best[step_node] = step_cost
                        entry = (step_cost + estimate(step_node), next(counter), step_cost, step_node, node)
                        heapq.heappush(frontier, entry)
            if reached is None:
                raise RoutingError(f"net {net} has no route to {sorted(targets)}")

            node = reached
            while came[node] is not None:
                edges.append((came[node], node))
                tree.add(node)
                node = came[node]
            tree.add(reached)
            joined = next(group for group in remaining if reached in group)
            remaining.remove(joined)
            tree |= joined
        return tree, edges

    def shared(self):
        nodes = set()
        for node, users in self.usage.items():
            if len(users) > 1:
                nodes.add(node)
            column, row, layer = node
            if layer == 2 and row == "N" and self.plan.drain_row_close():
                above = self.usage.get((column, "A", 2), set())
                if users and above and above != users:
                    nodes.add(node)
        return nodes

    def run(self, rounds):
        if rounds < 1:
            raise RoutingError(f"{rounds} rounds allowed, at least one is needed")
        order = sorted(self.nets, key=lambda net: -len(self.nets[net]))
        shuffle = random.Random(self.plan.seed)
        factor = FIRST_FACTOR
        for count in range(rounds):
            order = list(order)
            shuffle.shuffle(order)
            for net in order:
                if net in self.paths:
                    for node in self.paths[net][0]:
                        self.usage[node].discard(net)
                self.paths[net] = self.route_net(net, factor)
                for node in self.paths[net][0]:
                    self.usage.setdefault(node, set()).add(net)
            shared = self.shared()
            if not shared:
                return count + 1
            for node in shared:
                self.history[node] = self.history.get(node, 0.0) + 1.0
            factor = min(factor * GROWTH, LAST_FACTOR)
        raise RoutingError(f"{len(shared)} grid points still shared after {rounds} rounds: {sorted(shared)[:8]}")


# ROUTE WORDS
def merge(spans):
    """Collinear runs joined, keyed by their fixed row or column, in text order of the key."""
    by_key = {}
    for key, first, last in spans:
        by_key.setdefault(key, []).append((first, last))
    out = []
    for key, runs in sorted(by_key.items(), key=lambda item: str(item[0])):
        runs.sort()
        current = list(runs[0])
        for first, last in runs[1:]:
            if first <= current[1]:
                current[1] = max(current[1], last)
            else:
                out.append((key, *current))
                current = [first, last]
        out.append((key, *current))
    return out


def words(edges, rows):
    index = {row: number for number, row in enumerate(rows)}
    vias = set()
    across = {1: [], 2: []}
    up = {1: [], 2: []}
    for start, end in edges:
        if start[2] != end[2]:
            vias.add(start[:2])
        elif start[1] == end[1]:
            across[start[2]].append((start[1], *sorted((start[0], end[0]))))
        else:
            up[start[2]].append((start[0], *sorted((index[start[1]], index[end[1]]))))
    out = []
    for layer, prefix in ((1, ""), (2, "M")):
        out += [f"{prefix}{row}{first}-{last}" for row, first, last in merge(set(across[layer]))]
        out += [f"{prefix}{column}:{rows[first]}-{rows[last]}" for column, first, last in merge(set(up[layer]))]
    out += [f"v{column}{row}" for column, row in sorted(vias)]
    return " ".join(out)


def route(plan, rounds=ROUNDS):
    """Route words of every signal net, and the number of rounds it took."""
    owner = fixed_metal1(plan)
    router = Router(plan, owner, terminals(owner, plan.bridges, plan.output, plan.jumpers))
    count = router.run(rounds)
    return {net: words(router.paths[net][1], list(plan.rows)) for net in sorted(router.paths)}, count


def table(routes):
    lines = ["ROUTES = {"] + [f'    "{net}": "{text}",' for net, text in routes.items()] + ["}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route a DICE cell and print its ROUTES table.")
    parser.add_argument("--rounds", type=int, default=ROUNDS, help="most negotiation rounds")
    parser.add_argument("cell", help="library name of the cell, for example DICE_LATCH_X1")
    args = parser.parse_args(argv)
    try:
        module = importlib.import_module(f"elm_shield.cells.{args.cell.lower()}")
    except ModuleNotFoundError:
        print(f"dice_routes: no cell source for {args.cell}", file=sys.stderr)
        return 1
    try:
        routes, count = route(module.PLAN, rounds=args.rounds)
    except RoutingError as error:
        print(f"dice_routes: {error}", file=sys.stderr)
        return 1
    print(table(routes), end="")
    print(f"dice_routes: converged in {count} rounds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
