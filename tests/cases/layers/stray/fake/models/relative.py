from ..benches import high

VALUE = high.value()
