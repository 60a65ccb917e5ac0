"""Write netlists/sizes.spice and doc/sizing.md."""

import sys

from sizing import design, devices, report


def main():
    try:
        result = design.size()
    except (design.SizingError, devices.TableError) as error:
        sys.exit(f"sizing: {error}")
    report.write(result)
    print(f"sizing: wrote {report.SIZES.relative_to(report.ROOT)} and "
          f"{report.REPORT.relative_to(report.ROOT)}")


if __name__ == "__main__":
    main()
