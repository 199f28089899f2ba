# KLayout batch script: read a LEF (-rd lef=...) and print its macro's outline and pin labels.
import pya

layout = pya.Layout()
layout.read(lef)  # noqa: F821  (set by klayout -rd)
for cell in layout.each_cell():
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        for shape in cell.shapes(li).each():
            if info.name == "OUTLINE":
                b = shape.bbox()
                print(f"@@outline {cell.name} {b.left * layout.dbu} {b.bottom * layout.dbu} "
                      f"{b.right * layout.dbu} {b.top * layout.dbu}")
            elif info.name.endswith(".LABEL") and shape.is_text():
                print(f"@@pin {cell.name} {shape.text_string}")
