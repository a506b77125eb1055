from haultrim.layout.devices import Shape


def shape(variant):
    """A made-up device whose diffusion grows with its finger width, for planning a layout without Magic."""
    width = round(variant.w * 100) * variant.nf + 300
    strips = [(index * width // variant.nf, 0, index * width // variant.nf + 170, 1000)
              for index in range(variant.nf + 1)]
    pads = [(index * width // variant.nf + 250, 1200, index * width // variant.nf + 420, 1400)
            for index in range(variant.nf)]
    return Shape((0, 0, width, 1000), -100, 1500, strips, pads)
