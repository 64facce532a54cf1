from fake.models import gone
