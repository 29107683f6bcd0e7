"""Grid router: met1 (vertical preferred) and met2 (horizontal preferred) on the routing pitch, with
negotiated congestion (PathFinder): nets are routed one by one, shared nodes get dearer every pass until no
node carries two nets. Met3 exists only on nodes a caller opens (the MIM bottom plate and its island).

A node is (layer, col, row). Because the pitch is wire + space, any two distinct nodes are DRC-clean
neighbours; a net's drawn metal is its nodes plus the segments between the nodes it joins.
"""
import heapq
from collections import Counter, defaultdict

from ..errors import ChimlaError

PREFER = {0: "v", 1: "h", 2: "h"}
NEAR = ((1, 0), (-1, 0), (0, 1), (0, -1), (1, 1), (1, -1), (-1, 1), (-1, -1))
FAR = ((2, 0), (-2, 0), (0, 2), (0, -2))
RING = ((1, 0), (-1, 0), (0, 1), (0, -1), (1, 1), (1, -1), (-1, 1), (-1, -1))


class Router:
    def __init__(self, cols: int, rows: int, met3_nodes=()):
        self.cols, self.rows = cols, rows
        self.met3 = set(met3_nodes)            # (col, row) where met3 (and via2 below it) may be used
        self.owner = {}                        # fixed node -> net (pins, pre-routed trees)
        self.blocked = set()                   # nodes no net may use
        self.regions = {}                      # net -> (c0, r0, c1, r1) allowed window
        self._quiet_nodes = set()
        self.axis = None                       # mirror axis column
        self.mirror = []                       # (left net, right net) drawn as mirror images
        self.quiet = set()                     # sensitive nets: other signals pay to run beside them
        self.shields = {"VSS", "VDD"}          # nets welcome beside the quiet ones
        self.beside_cost = 3.0
        self.quiet_cross_cost = 0.0            # a floorplan may also charge crossing a quiet wire (0: free)
        # the inputs (floating match line, reference): every other signal pays to run beside or across them,
        # and they pay to pass other signals, so the wiring couples them to little but the supplies
        self.sensitive = set()
        self.sensitive_cost = 30.0
        self.cross_cost = 15.0
        self.core = None                    # (c0, r0, c1, r1): metal outside it grows the cell, so it costs
        self.outside_cost = 20.0
        self.sense_area = set()
        self.over_gate_cost = 10.0
        self._sense_nodes = set()
        self._loud_nodes = set()
        # opt-in (floorplan 'plate_cost'): (col, row) under the MIM's met3 plate, where met2 pays extra per node
        # (met2 couples to the plate ~3x as much as met1 does); empty = off
        self.under_plate = set()
        self.plate_cost = 0.0

    def inside(self, node):
        l, c, r = node
        if not (0 <= c < self.cols and 0 <= r < self.rows):
            return False
        return l < 2 or (c, r) in self.met3

    def neighbours(self, node):
        l, c, r = node
        for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            n = (l, c + dc, r + dr)
            if self.inside(n):
                wrong = (dc != 0) == (PREFER[l] == "v")
                yield n, 2.5 if wrong else 1.0
        for dl in (1, -1):
            n = (l + dl, c, r)
            if 0 <= n[0] <= 2 and self.inside(n):
                yield n, 2.0

    def route(self, nets: dict, iterations: int = 60):
        """nets: name -> list of pin groups (sets of nodes already connected). Returns name -> (nodes, edges)."""
        for name, groups in nets.items():
            for g in groups:
                for n in g:
                    if self.owner.get(n, name) != name:
                        raise ChimlaError(f"route: pin node {n} claimed by {self.owner[n]} and {name}")
                    self.owner[n] = name
        history = defaultdict(float)
        routes = {}
        pres = 0.5
        twin = {}
        for a, b in self.mirror:
            if a in nets and b in nets and self._mirrored_pins(nets[a], nets[b]):
                twin[a] = b
        images = set(twin.values())
        # mirrored pairs first: they need both sides free
        order = sorted(nets, key=lambda n: (n not in twin, -len(nets[n])))
        for it in range(iterations):
            for name in order:
                if name in images:
                    continue
                routes.pop(name, None)
                routes.pop(twin.get(name), None)
                usage = Counter(n for rt in routes.values() for n in rt[0])
                self._quiet_nodes = ({n for q, rt in routes.items() if q in self.quiet for n in rt[0]}
                                     if name not in self.quiet | self.shields else set())
                if name in self.sensitive:
                    self._sense_nodes = set()
                    self._loud_nodes = ({n for q, rt in routes.items()
                                         if q not in self.sensitive | self.shields for n in rt[0]}
                                        | {n for n, q in self.owner.items()
                                           if q not in self.sensitive | self.shields})
                elif name in self.shields:
                    self._sense_nodes = self._loud_nodes = set()
                else:
                    self._loud_nodes = set()
                    self._sense_nodes = ({n for q, rt in routes.items() if q in self.sensitive for n in rt[0]}
                                         | {n for n, q in self.owner.items() if q in self.sensitive}
                                         | self.sense_area)
                routes[name] = self._route_net(name, nets[name], usage, history, pres, twin.get(name))
                if name in twin:
                    routes[twin[name]] = self._image(routes[name])
            usage = Counter(n for rt in routes.values() for n in rt[0])
            over = [n for n, k in usage.items() if k > 1]
            if not over:
                return routes
            for n in over:
                history[n] += 1.0
            pres *= 1.6
        raise ChimlaError(f"route: congestion left on {len(over)} nodes after {iterations} passes "
                          f"(nets {sorted({nm for nm, rt in routes.items() if set(rt[0]) & set(over)})})")

    def mirror_node(self, n):
        return (n[0], 2 * self.axis - n[1], n[2])

    def _mirrored_pins(self, ga, gb):
        if self.axis is None:
            return False
        img = {frozenset(self.mirror_node(n) for n in g) for g in ga}
        return img == {frozenset(g) for g in gb} and not any(n[1] == self.axis for g in ga for n in g)

    def _image(self, route):
        nodes, edges = route
        return ({self.mirror_node(n) for n in nodes},
                {frozenset(self.mirror_node(n) for n in e) for e in edges})

    def _route_net(self, name, groups, usage, history, pres, twin=None):
        groups = [set(g) for g in groups if g]
        tree = set(groups[0])
        edges = set()
        left = groups[1:]
        win = self.regions.get(name)
        while left:
            targets = {}
            for i, g in enumerate(left):
                for n in g:
                    targets[n] = i
            dist = {n: 0.0 for n in tree}
            prev = {}
            heap = [(0.0, n) for n in tree]
            heapq.heapify(heap)
            hit = None
            while heap:
                d, n = heapq.heappop(heap)
                if d > dist.get(n, 1e18):
                    continue
                if n in targets:
                    hit = n
                    break
                for m, step in self.neighbours(n):
                    own = self.owner.get(m)
                    if (own is not None and own != name) or m in self.blocked:
                        continue
                    if win and not (win[0] <= m[1] <= win[2] and win[1] <= m[2] <= win[3]):
                        continue
                    cost = step * (1.0 + history[m]) * (1.0 + pres * usage[m])
                    if m[0] == 1 and self.plate_cost and (m[1], m[2]) in self.under_plate:
                        cost += self.plate_cost
                    if self._quiet_nodes and any((m[0], m[1] + dc, m[2] + dr) in self._quiet_nodes
                                                 for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1))):
                        cost += self.beside_cost
                    if self.quiet_cross_cost and self._quiet_nodes and any(
                            (lay, m[1], m[2]) in self._quiet_nodes for lay in (m[0] - 1, m[0] + 1)):
                        cost += self.quiet_cross_cost
                    core = self.core
                    if core and not (core[0] <= m[1] <= core[2] and core[1] <= m[2] <= core[3]):
                        cost += self.outside_cost
                    if m in self.sense_area and name not in self.sensitive:
                        cost += self.over_gate_cost      # a wire across an input gate couples along its poly
                    avoid = self._sense_nodes or self._loud_nodes
                    if avoid:
                        if any((m[0], m[1] + dc, m[2] + dr) in avoid for dc, dr in NEAR):
                            cost += self.sensitive_cost
                        elif any((m[0], m[1] + dc, m[2] + dr) in avoid for dc, dr in FAR):
                            cost += self.sensitive_cost / 3
                        if any((lay, m[1], m[2]) in avoid for lay in (m[0] - 1, m[0] + 1)):
                            cost += self.cross_cost
                        elif any((lay, m[1] + dc, m[2] + dr) in avoid for lay in (m[0] - 1, m[0] + 1)
                                 for dc, dr in NEAR):
                            cost += self.cross_cost / 2
                    if twin is not None:       # its image must be free for the twin net, and off the axis
                        mi = self.mirror_node(m)
                        if mi == m or not self.inside(mi) or mi in self.blocked or \
                                self.owner.get(mi, twin) != twin:
                            continue
                        cost += step * (1.0 + history[mi]) * (1.0 + pres * usage[mi])
                    nd = d + cost
                    if nd < dist.get(m, 1e18):
                        dist[m] = nd
                        prev[m] = n
                        heapq.heappush(heap, (nd, m))
            if hit is None:
                raise ChimlaError(f"route: net {name} cannot reach all its pins")
            g = left.pop(targets[hit])
            n = hit
            while n in prev:
                edges.add(frozenset((n, prev[n])))
                tree.add(n)
                n = prev[n]
            tree |= g
        return tree, edges


def add_shields(router, routes, quiet, ground, reach=4, over=False):
    """Grounded metal on the free nodes beside the quiet nets' wires, joined to the ground net's tree.

    A node beside an input wire that carries ground takes the field lines a later signal wire would share with
    the input; a piece that cannot reach ground within `reach` free nodes is left out (floating metal is a DRC
    fault and shields nothing). Works in place on routes[ground]."""
    used = {n for rt in routes.values() for n in rt[0]} | set(router.owner) | router.blocked
    qnodes = {n for q in quiet if q in routes for n in routes[q][0]}
    cand = set()
    for l, c, r in qnodes:
        for m in [(l, c + dc, r + dr) for dc, dr in RING] + [(1 - l, c, r)] * over:
            if router.inside(m) and m not in used and (router.core is None or (
                    router.core[0] <= m[1] <= router.core[2] and router.core[1] <= m[2] <= router.core[3])):
                cand.add(m)
    gnodes, gedges = routes[ground]
    gnodes, gedges = set(gnodes), set(gedges)
    taken = set()
    for start in sorted(cand):
        if start in taken:
            continue
        comp, stack, edges = {start}, [start], set()
        while stack:                                   # one connected piece of candidates, same layer
            n = stack.pop()
            for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                m = (n[0], n[1] + dc, n[2] + dr)
                if m in cand and m not in comp and m not in taken:
                    comp.add(m)
                    edges.add(frozenset((n, m)))
                    stack.append(m)
        taken |= comp
        # shortest path over free nodes (not beside a quiet wire twice over: those are in comp already)
        prev, frontier, hit = {n: None for n in comp}, list(comp), None
        for _ in range(reach + 1):
            nxt = []
            for n in frontier:
                for m, _ in router.neighbours(n):
                    if m in gnodes:
                        hit = (n, m)
                        break
                    if m in prev or m in used or m in qnodes or m in taken or m in cand:
                        continue
                    prev[m] = n
                    nxt.append(m)
                if hit:
                    break
            if hit:
                break
            frontier = nxt
        if not hit:
            continue
        n, m = hit
        path = [frozenset((n, m))]
        while prev[n] is not None:
            path.append(frozenset((n, prev[n])))
            n = prev[n]
        new_nodes = comp | {x for e in path for x in e}
        gnodes |= new_nodes
        gedges |= edges | set(path)
        used |= new_nodes
    routes[ground] = (gnodes, gedges)
    return routes
