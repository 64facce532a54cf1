from fake.models import first

def value(:
    return first
