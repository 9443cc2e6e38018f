"""Draws a PNG of a schematic from the SVG that xschem exports in batch."""

import math
import re
import sys
import xml.etree.ElementTree as ElementTree

from PIL import Image, ImageDraw, ImageFont

FONT = "DejaVuSans.ttf"
MARGIN = 20
TEXT_PX = 11


def colour(text, opacity=1.0):
    """An SVG hex colour, blended with opacity over the white page."""
    rgb = [int(text[i:i + 2], 16) for i in (1, 3, 5)]
    return tuple(round(255 - opacity * (255 - value)) for value in rgb)


def layer_styles(root):
    styles = {}
    for element in root.iter("{http://www.w3.org/2000/svg}style"):
        for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", element.text or ""):
            fields = dict(re.findall(r"([\w-]+):\s*([^;]+);", body))
            styles[name] = (fields.get("stroke", "#000000"), float(fields.get("fill-opacity", "1")))
    return styles


def font_path():
    """DejaVu Sans from the system, or the copy that matplotlib ships."""
    try:
        ImageFont.truetype(FONT, 10)
        return FONT
    except OSError:
        import matplotlib.font_manager
        return matplotlib.font_manager.findfont("DejaVu Sans")


def arc_points(start, radius, large, sweep, end, steps=16):
    """Points along an SVG circular arc, from its end points."""
    (x1, y1), (x2, y2) = start, end
    chord = math.dist(start, end)
    radius = max(radius, chord / 2)
    middle = ((x1 + x2) / 2, (y1 + y2) / 2)
    offset = math.sqrt(max(radius ** 2 - (chord / 2) ** 2, 0.0))
    side = 1 if large != sweep else -1
    cx = middle[0] - side * offset * (y2 - y1) / chord
    cy = middle[1] + side * offset * (x2 - x1) / chord
    first, last = math.atan2(y1 - cy, x1 - cx), math.atan2(y2 - cy, x2 - cx)
    turn = last - first
    if sweep and turn < 0:
        turn += 2 * math.pi
    if not sweep and turn > 0:
        turn -= 2 * math.pi
    return [(cx + radius * math.cos(first + turn * i / steps), cy + radius * math.sin(first + turn * i / steps))
            for i in range(1, steps + 1)]


def path_points(path):
    """Points of one subpath made of M, L and A commands."""
    points = []
    for command, body in re.findall(r"([MLAz])([^MLAz]*)", path):
        numbers = [float(v) for v in re.findall(r"-?[\d.]+(?:e-?\d+)?", body)]
        if command in "ML":
            points += list(zip(numbers[0::2], numbers[1::2]))
        elif command == "A":
            radius, _, _, large, sweep, x, y = numbers[:7]
            points += arc_points(points[-1], radius, int(large), int(sweep), (x, y))
    return points


def parse(svg):
    """Lines, shapes and texts of the export, in SVG units."""
    root = ElementTree.parse(svg).getroot()
    styles = layer_styles(root)
    items = []
    for element in root.iter():
        tag = element.tag.split("}")[-1]
        stroke, opacity = styles.get(element.get("class"), ("#000000", 1.0))
        hollow = "fill:none" in (element.get("style") or "")
        if tag == "path":
            for part in re.findall(r"M[^M]*", element.get("d")):
                points = path_points(part)
                closed = part.rstrip().endswith("z")
                items.append(("path", points, stroke, opacity, closed and not hollow))
        elif tag == "circle":
            x, y, r = (float(element.get(k)) for k in ("cx", "cy", "r"))
            items.append(("circle", [(x - r, y - r), (x + r, y + r)], stroke, opacity, not hollow))
        elif tag == "text" and (element.text or "").strip():
            move = re.search(r"translate\(([-\d.e]+),\s*([-\d.e]+)\)", element.get("transform", ""))
            turn = re.search(r"rotate\(([-\d.]+)\)", element.get("transform", ""))
            items.append(("text", [(float(move.group(1)), float(move.group(2)))], element.get("fill"),
                          float(element.get("font-size")), element.text,
                          float(turn.group(1)) if turn else 0.0, element.get("font-weight") == "bold"))
    return items


def render(svg, png, text_px=TEXT_PX):
    """Scaled so that the most common text size, that of the device labels and notes, is text_px high."""
    items = parse(svg)
    sizes = [item[3] for item in items if item[0] == "text"]
    common = max(set(sizes), key=sizes.count)
    xs = [x for item in items for x, _ in item[1]]
    ys = [y for item in items for _, y in item[1]]

    # texts reach right of and above their anchor, so the box grows by their size in SVG units
    font = font_path()
    texts = []
    for _, points, fill, size, text, angle, bold in (i for i in items if i[0] == "text"):
        name = font.replace("Sans.ttf", "Sans-Bold.ttf") if bold else font
        box = ImageFont.truetype(name, 100).getbbox(text, anchor="ls")
        texts.append((points[0], fill, name, size * 1.1, text, angle))
        if angle == 0:
            xs.append(points[0][0] + box[2] * size * 1.1 / 100)
            ys.append(points[0][1] + box[1] * size * 1.1 / 100)
    left, top, right, bottom = min(xs), min(ys), max(xs), max(ys)
    scale = text_px / (common * 1.1)
    width = round((right - left) * scale) + 2 * MARGIN
    height = round((bottom - top) * scale) + 2 * MARGIN
    image = Image.new("RGB", (width, height), "white")
    draw = ImageDraw.Draw(image)

    def place(x, y):
        return (MARGIN + (x - left) * scale, MARGIN + (y - top) * scale)

    line = max(1, round(scale * 0.6))
    for item in items:
        if item[0] == "path":
            _, points, stroke, opacity, filled = item
            points = [place(x, y) for x, y in points]
            if filled and len(points) > 2:
                draw.polygon(points, fill=colour(stroke, opacity), outline=colour(stroke))
            else:
                draw.line(points, fill=colour(stroke), width=line, joint="curve")
        elif item[0] == "circle":
            _, points, stroke, opacity, filled = item
            draw.ellipse([place(*p) for p in points], outline=colour(stroke),
                         fill=colour(stroke) if filled else None, width=line)
    for (x, y), fill, name, size, text, angle in texts:
        x, y = place(x, y)
        face = ImageFont.truetype(name, max(6, round(size * scale)))
        if angle == 0:
            draw.text((x, y), text, fill=colour(fill), font=face, anchor="ls")
            continue
        box = face.getbbox(text, anchor="ls")
        stamp = Image.new("RGBA", (box[2] + 4, box[3] - box[1] + 4), (255, 255, 255, 0))
        ImageDraw.Draw(stamp).text((2, 2 - box[1]), text, fill=colour(fill), font=face, anchor="ls")
        stamp = stamp.rotate(-angle, expand=True)
        image.paste(stamp, (round(x), round(y)), stamp)

    # a small palette keeps the file small and the lines sharp
    image.quantize(colors=32, dither=Image.Dither.NONE).save(png, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: schematic_png.py SVG PNG [TEXT_PX]")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else TEXT_PX)
