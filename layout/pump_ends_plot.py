import sys
import zlib
import struct

import numpy as np

# 5 by 7 glyphs, one string of five columns' bits a row, top row first
GLYPHS = {
    "0": ["01110", "10001", "10011", "10101", "11001", "10001", "01110"],
    "1": ["00100", "01100", "00100", "00100", "00100", "00100", "01110"],
    "2": ["01110", "10001", "00001", "00010", "00100", "01000", "11111"],
    "3": ["11110", "00001", "00001", "01110", "00001", "00001", "11110"],
    "4": ["00010", "00110", "01010", "10010", "11111", "00010", "00010"],
    "5": ["11111", "10000", "11110", "00001", "00001", "10001", "01110"],
    "6": ["00110", "01000", "10000", "11110", "10001", "10001", "01110"],
    "7": ["11111", "00001", "00010", "00100", "01000", "01000", "01000"],
    "8": ["01110", "10001", "10001", "01110", "10001", "10001", "01110"],
    "9": ["01110", "10001", "10001", "01111", "00001", "00010", "01100"],
    ".": ["00000", "00000", "00000", "00000", "00000", "01100", "01100"],
    "_": ["00000", "00000", "00000", "00000", "00000", "00000", "11111"],
    " ": ["00000"] * 7,
    "B": ["11110", "10001", "10001", "11110", "10001", "10001", "11110"],
    "D": ["11110", "10001", "10001", "10001", "10001", "10001", "11110"],
    "M": ["10001", "11011", "10101", "10101", "10001", "10001", "10001"],
    "N": ["10001", "11001", "10101", "10011", "10001", "10001", "10001"],
    "P": ["11110", "10001", "10001", "11110", "10000", "10000", "10000"],
    "S": ["01111", "10000", "10000", "01110", "00001", "00001", "11110"],
    "U": ["10001", "10001", "10001", "10001", "10001", "10001", "01110"],
    "V": ["10001", "10001", "10001", "10001", "10001", "01010", "00100"],
    "W": ["10001", "10001", "10001", "10101", "10101", "10101", "01010"],
    "n": ["00000", "00000", "10110", "11001", "10001", "10001", "10001"],
    "s": ["00000", "00000", "01111", "10000", "01110", "00001", "11110"],
}

WIDTH, HEIGHT = 720, 460
LEFT, RIGHT = 60, 150
PANELS = [(20, 210), (250, 440)]           # top and bottom of each panel, in pixels
COLOURS = [(0, 90, 200), (220, 60, 20), (0, 150, 60), (150, 0, 150), (120, 120, 120)]


def text(image, x, y, string, colour=(0, 0, 0), scale=2):
    for glyph in string:
        rows = GLYPHS[glyph]
        for row, bits in enumerate(rows):
            for column, bit in enumerate(bits):
                if bit == "1":
                    image[y + row * scale:y + (row + 1) * scale, x + column * scale:x + (column + 1) * scale] = colour
        x += 6 * scale


def line(image, xs, ys, colour):
    for x0, y0, x1, y1 in zip(xs[:-1], ys[:-1], xs[1:], ys[1:]):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        for t in np.linspace(0.0, 1.0, steps + 1):
            x = int(round(x0 + (x1 - x0) * t))
            y = int(round(y0 + (y1 - y0) * t))
            image[y - 1:y + 1, x - 1:x + 1] = colour


def write_png(path, image):
    raw = b"".join(b"\x00" + image[row].tobytes() for row in range(image.shape[0]))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", image.shape[1], image.shape[0], 8, 2, 0, 0, 0)
    with open(path, "wb") as out:
        out.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


# DATA
# ngspice's wrdata of UP, DN, UP_SW_B, DN_SW, UP_S1, DN_S1 and DUMP on one time column
if len(sys.argv) != 5:
    sys.exit("usage: pump_ends_plot.py WRDATA FROM_NS TO_NS OUT.png")
table = np.loadtxt(sys.argv[1], skiprows=1)
start, stop = float(sys.argv[2]) * 1e-9, float(sys.argv[3]) * 1e-9
time = table[:, 0]
inside = (time >= start) & (time <= stop)
time = time[inside]
waves = [table[inside, index + 1] for index in range(7)]
panels = [
    (["UP", "DN", "UP_SW_B", "DN_SW"], waves[:4], 0.0, 1.8),
    (["UP_S1", "DN_S1", "DUMP"], waves[4:], 0.2, 1.8),
]

# PLOT
image = np.full((HEIGHT, WIDTH, 3), 255, dtype=np.uint8)
x_pixels = LEFT + (time - start) / (stop - start) * (WIDTH - LEFT - RIGHT)
for (top, bottom), (names, values, low, high) in zip(PANELS, panels):
    image[top:bottom + 1, LEFT] = (0, 0, 0)
    image[bottom, LEFT:WIDTH - RIGHT + 1] = (0, 0, 0)
    for level in np.arange(low, high + 1e-9, 0.4):
        y = int(round(bottom - (level - low) / (high - low) * (bottom - top)))
        image[y, LEFT - 5:LEFT] = (0, 0, 0)
        text(image, 8, y - 7, f"{level:.1f}")
    for index, (name, value) in enumerate(zip(names, values)):
        colour = COLOURS[index]
        y_pixels = bottom - (np.clip(value, low, high) - low) / (high - low) * (bottom - top)
        line(image, x_pixels, y_pixels, colour)
        text(image, WIDTH - RIGHT + 12, top + 10 + 24 * index, name, colour)
    text(image, 8, top - 4 if top > 20 else 2, "V", scale=2)
for tick in np.arange(np.ceil(start * 1e10) / 1e10, stop + 1e-15, 1e-10):
    x = int(round(LEFT + (tick - start) / (stop - start) * (WIDTH - LEFT - RIGHT)))
    image[PANELS[1][1]:PANELS[1][1] + 5, x] = (0, 0, 0)
    if round(tick * 1e10) % 2 == 0:
        text(image, x - 20, PANELS[1][1] + 8, f"{tick * 1e9:.1f}")
text(image, WIDTH - RIGHT + 12, PANELS[1][1] + 8, "ns")
write_png(sys.argv[4], image)
