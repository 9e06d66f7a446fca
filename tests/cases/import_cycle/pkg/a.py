def f():
    from pkg.sub import b  # lazy import: still an edge
    return b
