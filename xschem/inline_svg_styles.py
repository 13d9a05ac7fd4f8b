"""Copy the class styles of an xschem SVG into each element; ImageMagick's own renderer stops on large sheets otherwise."""

import re
import sys

text = open(sys.argv[1]).read()
styles = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text)}
text = re.sub(r"<style.*?</style>", "", text, flags=re.S)
text = re.sub(r'class="(l\d+)"\s+style="', lambda m: 'style="%s ' % styles[m.group(1)], text)
text = re.sub(r'class="(l\d+)"', lambda m: 'style="%s"' % styles[m.group(1)], text)
open(sys.argv[2], "w").write(text)
