"""Model bench"""

import os
import sys

from gazflash import calterm, characterise, model


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory or not os.path.isdir(directory):
        print(f"model_bench: error: SIGNOFF_DIR is not set to a run folder (got {directory!r})", file=sys.stderr)
        return 1
    try:
        # characterise the transistors, then run the model on their figures
        print("model_bench: characterising the comparators on transistors", flush=True)
        params = characterise.run(directory)
        print("model_bench: running the real-number model", flush=True)
        model.run(params, directory)
    except (characterise.CharacteriseError, model.ModelError, calterm.CalibrationTermError, OSError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
