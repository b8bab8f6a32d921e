import struct
import sys
import zlib

import klayout.db as db
import numpy

# Layers drawn bottom up, with their colours and opacities
LAYERS = [
    ((1, 0), (0, 160, 0), 0.6),       # Activ
    ((31, 0), (150, 150, 60), 0.25),  # NWell
    ((5, 0), (200, 0, 0), 0.8),       # GatPoly
    ((128, 0), (200, 0, 0), 0.8),     # PolyRes
    ((8, 0), (40, 40, 220), 0.5),     # Metal1
    ((10, 0), (200, 140, 0), 0.45),   # Metal2
    ((30, 0), (0, 170, 170), 0.45),   # Metal3
    ((50, 0), (170, 0, 170), 0.45),   # Metal4
    ((67, 0), (120, 120, 120), 0.35), # Metal5
    ((36, 0), (230, 120, 40), 0.6),   # MIM
    ((126, 0), (255, 215, 0), 0.3),   # TopMetal1
]
WIDTH = 1200


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    box = cell.dbbox()
    scale = WIDTH / box.width()
    height = int(box.height() * scale) + 1
    image = numpy.full((height, WIDTH, 3), 255.0)
    for (number, datatype), colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        mask = numpy.zeros((height, WIDTH), dtype=bool)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids():
                shape = piece.bbox().to_dtype(layout.dbu)
                x0 = int((shape.left - box.left) * scale)
                x1 = max(x0 + 1, int((shape.right - box.left) * scale))
                y0 = int((box.top - shape.top) * scale)
                y1 = max(y0 + 1, int((box.top - shape.bottom) * scale))
                mask[y0:y1, x0:x1] = True
        image[mask] = image[mask] * (1 - alpha) + numpy.array(colour) * alpha
    write_png(png, image.astype(numpy.uint8))


def write_png(path, pixels):
    height, width, _ = pixels.shape
    rows = numpy.concatenate([numpy.zeros((height, 1), numpy.uint8), pixels.reshape(height, width * 3)], axis=1)

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

    with open(path, "wb") as file:
        file.write(b"\x89PNG\r\n\x1a\n")
        file.write(chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)))
        file.write(chunk(b"IDAT", zlib.compress(rows.tobytes(), 9)))
        file.write(chunk(b"IEND", b""))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
