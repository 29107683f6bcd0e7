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
                    if self._quiet_nodes and any((m[0], m[1] + dc, m[2] + dr) in self._quiet_nodes
                                                 for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1))):
                        cost += self.beside_cost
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
