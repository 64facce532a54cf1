from fake.models import base

VALUE = base.VALUE
