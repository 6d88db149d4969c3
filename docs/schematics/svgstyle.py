"""Inlines the class styles of an SVG that xschem exported, for ImageMagick's built-in SVG renderer.

xschem writes one CSS class per layer (.l0, .l1, ...) and tags every shape with it. ImageMagick's
own renderer (the only SVG converter on the machine) stops on such a file once it holds a few
hundred tagged shapes ("vector graphics nested too deeply") and leaves the picture without its
texts. Writing each class's style into the shape's own style attribute renders the same picture.

    python3 docs/schematics/svgstyle.py IN.svg OUT.svg
"""
import re
import sys


def inline(svg):
    styles = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", svg)}
    if not styles:
        raise SystemExit("svgstyle: no layer classes (.l0 ...) in the input: not an xschem SVG")

    def shape(m):
        tag = m.group(0)
        name = re.search(r'class="(l\d+)"', tag).group(1)
        if name not in styles:
            raise SystemExit(f"svgstyle: class {name} has no style in the input")
        tag = re.sub(r' class="l\d+"', "", tag)
        if 'style="' in tag:
            return tag.replace('style="', f'style="{styles[name]} ', 1)
        element = tag[1:].split()[0]
        return tag.replace(f"<{element}", f'<{element} style="{styles[name]}"', 1)

    svg = re.sub(r'<[a-z]+ [^>]*class="l\d+"[^>]*>', shape, svg)
    return re.sub(r"<style.*?</style>", "", svg, flags=re.S)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: svgstyle.py IN.svg OUT.svg")
    with open(sys.argv[1]) as f:
        text = f.read()
    with open(sys.argv[2], "w") as f:
        f.write(inline(text))
