"""Reduction of an extracted RC network by eliminating its quick nodes (TICER: Sheehan,
"TICER: Realizable reduction of extracted RC circuits", ICCAD 1999). Standard library only.

A wire node that is neither a device terminal nor a pin, whose time constant
tau = C_node / G_node (its capacitance to everything over the conductance of its resistors)
is below tau_max, is removed by the star-mesh transform: each pair of its resistor
neighbours i, j gets the conductance g_i g_j / G, and each of its capacitances is moved to
its neighbours in proportion to g_i / G. The transform is exact at DC (every effective
resistance between the remaining nodes is unchanged) and its error at frequency f is of
order 2 pi f tau. A node with more than max_degree resistors is kept (its mesh would add
more elements than it removes). Nodes are visited in sorted order until none is left to
remove: the same network gives the same result.

Then ground_small_couplings() grounds the couplings too small to matter (below c_min).
"""


def reduce_rc(resistors, caps, fixed, tau_max, max_degree=4):
    """resistors: [(a, b, ohm)]; caps: {(a, b): farad}; fixed: nodes that must stay.
    Returns (resistors, caps, removed) in the same forms, sorted."""
    G, C = {}, {}
    for a, b, r in resistors:
        if a != b:
            G.setdefault(a, {}).setdefault(b, 0.0)
            G.setdefault(b, {}).setdefault(a, 0.0)
            G[a][b] += 1.0 / r
            G[b][a] += 1.0 / r
    for (a, b), c in caps.items():
        if a != b:
            C.setdefault(a, {}).setdefault(b, 0.0)
            C.setdefault(b, {}).setdefault(a, 0.0)
            C[a][b] += c
            C[b][a] += c
    removed = 0
    changed = True
    while changed:
        changed = False
        for n in sorted(G):
            if n in fixed or n not in G:
                continue
            nb = sorted(G[n].items())
            if not nb or len(nb) > max_degree:
                continue
            gs = sum(g for _, g in nb)
            if sum(C.get(n, {}).values()) > tau_max * gs:
                continue
            _eliminate(G, C, n, nb, gs)
            removed += 1
            changed = True
    res = sorted((a, b, 1.0 / g) for a in G for b, g in G[a].items() if a < b)
    cap = {(a, b): c for a in C for b, c in C[a].items() if a < b and c > 0}
    return res, dict(sorted(cap.items())), removed


def _eliminate(G, C, n, nb, gs):
    for i, (a, ga) in enumerate(nb):
        for b, gb in nb[i + 1:]:
            g = ga * gb / gs
            G[a][b] = G[a].get(b, 0.0) + g
            G[b][a] = G[b].get(a, 0.0) + g
    for m, c in sorted(C.pop(n, {}).items()):
        del C[m][n]
        for a, ga in nb:
            if a != m:
                C.setdefault(a, {}).setdefault(m, 0.0)
                C.setdefault(m, {}).setdefault(a, 0.0)
                C[a][m] += c * ga / gs
                C[m][a] += c * ga / gs
    for a, _ in nb:
        del G[a][n]
    del G[n]


def ground_small_couplings(caps, ground, c_min):
    """A coupling capacitance below c_min between two signal nodes is moved to ground at both
    ends (each node keeps its total capacitance; only the coupling's Miller part, at most
    c_min times the swing, is lost): a sign-off extractor's coupling threshold (StarRC's
    default grounds couplings below 3 fF). The matrix ngspice factors at every time step
    loses most of its off-diagonal entries. caps: {(a, b): farad}; returns (caps, grounded)."""
    out, grounded = {}, 0
    for (a, b), c in sorted(caps.items()):
        if ground not in (a, b) and c < c_min:
            grounded += 1
            for n in (a, b):
                k = tuple(sorted((n, ground)))
                out[k] = out.get(k, 0.0) + c
        else:
            out[(a, b)] = out.get((a, b), 0.0) + c
    return dict(sorted(out.items())), grounded
