from fake.models import second


def value():
    return second.value() + 1
