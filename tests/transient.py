import random


def write_record(path, names, functions, stop, shortest=0.2e-9, longest=1e-9, begin=0.0, seed=11):
    """A wrdata-style record with uneven time steps, as an adaptive transient writes them."""
    generator = random.Random(seed)
    rows = []
    t = begin
    while t < stop:
        rows.append([t] + [function(t) for function in functions])
        t += generator.uniform(shortest, longest)
    rows.append([stop] + [function(stop) for function in functions])
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path
