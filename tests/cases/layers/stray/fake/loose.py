from fake.models import relative
