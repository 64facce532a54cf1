def value():
    from fake.models import first

    return first.__name__
