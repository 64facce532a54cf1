def value():
    from fake.benches.high import value as high

    return high
